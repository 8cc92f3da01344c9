# Trim replay: the parts chosen by code distance, and the header of one mismatch part

set mid_code 32

# Distance of a part's codes from mid-scale: the larger step, then the sum of both
proc code_distance {code1 code2} {
    global mid_code
    foreach code [list $code1 $code2] {
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "code '$code' is not a 6-bit trim code"
        }
    }
    set step1 [expr {abs($code1 - $mid_code)}]
    set step2 [expr {abs($code2 - $mid_code)}]
    return [list [expr {max($step1, $step2)}] [expr {$step1 + $step2}]]
}

# Parts ranked farthest first from a list of {part code1 code2}; a full tie goes to the lower part
proc rank_parts {parts} {
    if {$parts eq ""} {
        error "no part to rank"
    }
    set keyed {}
    foreach entry $parts {
        if {[llength $entry] != 3} {
            error "'$entry' is not a part with two codes"
        }
        lassign $entry part code1 code2
        if {![string is integer -strict $part] || $part < 1} {
            error "'$part' is not a mismatch sample"
        }
        lappend keyed [list $part $code1 $code2 {*}[code_distance $code1 $code2]]
    }
    set keyed [lsort -integer -increasing -index 0 $keyed]
    set keyed [lsort -integer -decreasing -index 4 $keyed]
    return [lsort -integer -decreasing -index 3 $keyed]
}

proc farthest_parts {parts count} {
    set ranked [rank_parts $parts]
    if {[llength $ranked] < $count} {
        error "[llength $ranked] parts, fewer than the $count to replay"
    }
    return [lmap entry [lrange $ranked 0 [expr {$count - 1}]] {lindex $entry 0}]
}

# signoff serves a nominal header to a run with no samples, so the part's mismatch is switched on
# here with the seed that signoff gives sample K (sample K of --samples N runs with seed K).
proc part_header {header part temp vdd} {
    if {![string is integer -strict $part] || $part < 1} {
        error "'$part' is not a mismatch sample"
    }
    foreach {pattern replacement what} [list \
        {^\.param MC_MM_SWITCH=0$} {.param MC_MM_SWITCH=1} "switch mismatch off" \
        {^(\.option.*\mseed=)[0-9]+\M} "\\1$part" "set a seed" \
        {^\.temp .*$} ".temp $temp" "set the temperature" \
        {^\.param vdd=\S+$} ".param vdd=$vdd" "set the supply"] {
        if {[regsub -all -line $pattern $header $replacement header] != 1} {
            error "the header does not $what exactly once"
        }
    }
    return $header
}

# The figures printed as name = number, the last value of each name
proc printed {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> key value]} {
            dict set found $key $value
        }
    }
    return $found
}

proc need {found key what} {
    if {![dict exists $found $key] || ![string is double -strict [dict get $found $key]]} {
        error "$what printed no $key"
    }
    return [dict get $found $key]
}
