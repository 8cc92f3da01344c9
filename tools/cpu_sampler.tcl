# CPU seconds of every process that runs in a folder under build/, sampled from /proc
#   tclsh tools/cpu_sampler.tcl OUT [PERIOD_S]
# Runs until killed. OUT is rewritten after every sample, one line a process: pid, the folder
# (relative to the project), the command name, and its user plus system CPU seconds when last seen.
# A process is seen at most PERIOD_S before it ends, so each figure can be up to that much low.

source [file join [file dirname [info script]] files.tcl]

set out    [lindex $argv 0]
set period [expr {[llength $argv] > 1 ? [lindex $argv 1] : 5}]
if {$out eq "" || ![string is double -strict $period] || $period <= 0} {
    puts stderr "cpu_sampler: usage: tclsh tools/cpu_sampler.tcl OUT \[PERIOD_S\]"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
set build "$root/build/"
set tick [exec getconf CLK_TCK]

proc sample {} {
    global build tick seen root
    foreach dir [glob -nocomplain -directory /proc {[0-9]*}] {
        set pid [file tail $dir]
        if {[catch {file readlink $dir/cwd} cwd] || ![string match "$build*" "$cwd/"]} continue
        if {[catch {slurp $dir/stat} stat]} continue

        # the command name is in parentheses and may hold spaces
        set close [string last ")" $stat]
        set name  [string range $stat [expr {[string first "(" $stat] + 1}] [expr {$close - 1}]]
        set rest  [string range $stat [expr {$close + 2}] end]
        set ticks [expr {[lindex $rest 11] + [lindex $rest 12]}]

        # pids are reused over a long run, so the start time is part of the key
        set seen($pid.[lindex $rest 19]) [list [string range $cwd [expr {[string length $root] + 1}] end] $name [expr {double($ticks) / $tick}]]
    }
}

array set seen {}
while 1 {
    sample
    set lines {}
    foreach key [lsort -dictionary [array names seen]] {
        lassign $seen($key) folder name cpu
        lappend lines [format "%s\t%s\t%s\t%.1f" [lindex [split $key .] 0] $folder $name $cpu]
    }
    spit $out.tmp "[join $lines \n]\n"
    file rename -force $out.tmp $out
    after [expr {int($period * 1000)}]
}
