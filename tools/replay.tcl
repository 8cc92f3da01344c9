# Trim replay of one mismatch part, the command benches replay and hold_part of benches/records.toml

set root [pwd]
set tools [file dirname [file normalize [info script]]]
source [file join $tools files.tcl]
source [file join $tools parts.tcl]
set dir $env(SIGNOFF_DIR)
set only_untrimmed [expr {[lindex $argv 0] eq "untrimmed"}]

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

# Simulate deck for the part at temp and vdd in dir/name with extra .param lines; returns the
# figures it printed
proc simulate {name deck temp vdd params} {
    global dir part env
    set work [file join $dir $name]
    file mkdir $work
    spit [file join $work header.spice] [part_header [slurp $env(SIGNOFF_HEADER)] $part $temp $vdd]

    set body [inlined $deck]
    set overrides [join [lmap {key value} $params {string cat ".param $key=$value"}] \n]
    if {$overrides ne ""} {
        set at [string first "\n.control" $body]
        if {$at < 0} { error "$deck has no .control section" }
        set body "[string range $body 0 $at]$overrides[string range $body $at end]"
    }
    spit [file join $work run.sp] [join [list \
        "* replay $name, sample $part, $temp C, $vdd V" \
        ".include [file join $work header.spice]" \
        ".include $env(SIGNOFF_NETLIST)" \
        $body] \n]\n

    set log [file join $work run.log]
    if {[catch {exec sh -c "cd '$work' && ngspice -b run.sp" > $log 2>@1}]} {
        puts stderr [exec tail -20 $log]
        error "ngspice failed on $name"
    }
    return [printed [slurp $log]]
}

proc setting {name} {
    global env
    set key SIGNOFF_[string toupper $name]
    if {![info exists env($key)] || ![string is double -strict $env($key)]} {
        error "no number in $key (set $name for the corner, or with --at)"
    }
    return $env($key)
}

proc replay {} {
    global env dir part only_untrimmed out

    # one chosen part, never signoff's own samples
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
        error "run with --samples 0 and choose the part with --at part=K (this run has seed $env(SIGNOFF_SEED))"
    }
    set value [setting part]
    if {$value != int($value) || $value < 1} {
        error "part $value is not a mismatch sample"
    }
    set part [expr {int($value)}]
    set cal_temp [setting temp]
    set cal_vdd [setting vdd]

    set untrimmed [simulate untrimmed benches/hold.sp $cal_temp $cal_vdd {code1 32 code2 32}]
    dict set out offset_untrimmed_mv [need $untrimmed offset_mv "the hold deck at mid-scale"]
    if {$only_untrimmed} {
        return
    }
    set hold_temp [setting hold_temp]
    set hold_vdd [setting hold_vdd]

    # calibration at the corner, measured by cal's own post script
    if {![regexp {name = "cal"\s*\ndeck = "benches/cal.sp"\s*\npost = "([^"]+)"} [slurp signoff/wicfilt.toml] -> post]} {
        error "no post script of the bench cal in signoff/wicfilt.toml"
    }
    set cal [simulate cal benches/cal.sp $cal_temp $cal_vdd {}]
    if {[catch {exec env SIGNOFF_DIR=[file join $dir cal] sh -c $post 2>@stderr} text]} {
        puts stderr $text
        error "cal's post script failed"
    }
    set cal [dict merge $cal [printed $text]]
    dict set out cycles [need $cal cycles cal]
    dict set out offset_cal_mv [need $cal offset_mv cal]
    if {![dict exists $cal code1] || ![dict exists $cal code2]} {
        error "cal printed no codes (the calibration never ended)"
    }
    set codes [list code1 [need $cal code1 cal] code2 [need $cal code2 cal]]
    dict set out code1 [dict get $codes code1]
    dict set out code2 [dict get $codes code2]

    # the codes held at the other end, and at the calibration point as a check of the hold deck
    set held [simulate held benches/hold.sp $hold_temp $hold_vdd $codes]
    dict set out offset_held_mv [need $held offset_mv "the hold deck"]
    dict set out settle_held_uv [need $held settle_uv "the hold deck"]
    set check [simulate check benches/hold.sp $cal_temp $cal_vdd $codes]
    dict set out offset_check_mv [need $check offset_mv "the hold deck"]
}

# Figures found before a failure are printed too, and the run exits non-zero.
set out [dict create]
set failed [catch replay message]
dict for {key value} $out {
    puts "$key = $value"
}
if {$failed} {
    puts stderr "replay: error: $message"
    exit 1
}
