# Trim replay of one mismatch sample, the command bench replay of benches/records.toml

set root [pwd]
source [file join [file dirname [file normalize [info script]]] files.tcl]
set dir $env(SIGNOFF_DIR)
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : "none"}]
set cal_temp $env(SIGNOFF_TEMP)

# Only the samples in REPLAY_SAMPLES (if set) are replayed; the others print replayed = 0.
if {[info exists env(REPLAY_SAMPLES)] && $env(REPLAY_SAMPLES) ne ""} {
    if {![regexp {_sample_([0-9]+)$} [file tail $dir] -> sample] || [lsearch -exact $env(REPLAY_SAMPLES) $sample] < 0} {
        puts "replayed = 0"
        exit 0
    }
}
set hold_temp $env(SIGNOFF_HOLD_TEMP)

# A deck with its own .include files put in place and $ROOT filled in, as signoff serves a deck
proc inlined {path} {
    global root
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\.inc(?:lude)?\s+"?([^"\s]+)"?} $line -> name] && [file pathtype $name] eq "relative"} {
            lappend lines [string trimright [inlined [file join [file dirname $path] $name]] \n]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

# Simulate deck at temp in dir/name with extra .param lines; returns the figures it printed
proc simulate {name deck temp params} {
    global dir seed env
    set work [file join $dir $name]
    file mkdir $work

    set header [slurp $env(SIGNOFF_HEADER)]
    if {[regsub -all -line {^\.temp .*$} $header ".temp $temp" header] != 1} {
        error "the header does not set the temperature exactly once"
    }
    spit [file join $work header.spice] $header

    set body [inlined $deck]
    set overrides [join [lmap {key value} $params {string cat ".param $key=$value"}] \n]
    if {$overrides ne ""} {
        set at [string first "\n.control" $body]
        if {$at < 0} { error "$deck has no .control section" }
        set body "[string range $body 0 $at]$overrides[string range $body $at end]"
    }
    spit [file join $work run.sp] [join [list \
        "* replay $name, sample $seed, $temp C" \
        ".include [file join $work header.spice]" \
        ".include $env(SIGNOFF_NETLIST)" \
        $body] \n]\n

    set log [file join $work run.log]
    if {[catch {exec sh -c "cd '$work' && ngspice -b run.sp" > $log 2>@1}]} {
        puts stderr [exec tail -20 $log]
        error "ngspice failed on $name"
    }
    return [figures [slurp $log]]
}

proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $line -> key value]} {
            dict set found $key $value
        }
    }
    return $found
}

# calibration at the corner's temperature, measured by cal's own post script
if {![regexp {name = "cal"\s*\ndeck = "benches/cal.sp"\s*\npost = "([^"]+)"} [slurp signoff/wicfilt.toml] -> post]} {
    error "no post script of the bench cal in signoff/wicfilt.toml"
}
set cal [simulate cal_$cal_temp benches/cal.sp $cal_temp {}]
if {[catch {exec env SIGNOFF_DIR=[file join $dir cal_$cal_temp] sh -c $post 2>@stderr} text]} {
    puts stderr $text
    exit 1
}
set cal [dict merge $cal [figures $text]]

set out [dict create]
foreach key {cycles offset_untrimmed_mv} {
    dict set out $key [dict get $cal $key]
}
dict set out offset_cal_mv [dict get $cal offset_mv]

# The codes held at the other end of the range, and at the calibration temperature as a check
# that the hold deck reproduces the calibrated offset of this sample.
if {[dict exists $cal code1] && [dict exists $cal code2]} {
    set codes [list code1 [dict get $cal code1] code2 [dict get $cal code2]]
    set held [simulate held_$hold_temp benches/hold.sp $hold_temp $codes]
    set check [simulate check_$cal_temp benches/hold.sp $cal_temp $codes]
    dict set out code1 [dict get $cal code1]
    dict set out code2 [dict get $cal code2]
    dict set out offset_held_mv [dict get $held offset_mv]
    dict set out settle_held_uv [dict get $held settle_uv]
    dict set out offset_check_mv [dict get $check offset_mv]
} else {
    # the calibration never ended: failing figures, never old ones
    dict set out code1 -1
    dict set out code2 -1
    dict set out offset_held_mv 999
    dict set out settle_held_uv 999
    dict set out offset_check_mv 999
}

dict set out replayed 1
dict for {key value} $out {
    puts "$key = $value"
}
