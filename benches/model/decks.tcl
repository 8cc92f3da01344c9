# Decks of the model bench: assembled from the corner's header and netlist, run one at a time

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools files.tcl]

# A deck with its own .include files put in place and $ROOT filled in, as signoff serves a deck.
# The cells come from $SIGNOFF_NETLIST, so an include of a built cell netlist is dropped.
proc inlined {path root} {
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\.inc(?:lude)?\s+"?([^"\s]+)"?} $line -> name] && [file pathtype $name] eq "relative"} {
            set file [file normalize [file join [file dirname $path] $name]]
            if {[string match */build/netlist/* $file]} continue
            lappend lines [string trimright [inlined $file $root] \n]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

# "name = number" lines of a log, as signoff reads them
proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*$} $line -> key value]} {
            dict set found $key $value
        }
    }
    return $found
}

# Run deck in dir/name with the header and netlist of the corner; edits is a string map applied to
# the inlined deck, each of whose keys must occur in it. Returns the figures that it printed.
proc simulate {dir name deck header netlist root {edits {}}} {
    set work [file join $dir $name]
    file mkdir $work
    set body [inlined $deck $root]
    foreach {from to} $edits {
        if {[string first $from $body] < 0} { error "$deck has no '$from' to replace" }
    }
    set body [string map $edits $body]
    set title [lindex [split $body \n] 0]
    spit [file join $work run.sp] [join [list $title ".include $header" ".include $netlist" $body] \n]\n
    set log [file join $work run.log]
    if {[catch {exec sh -c "cd '$work' && ngspice -b run.sp" > $log 2>@1}]} {
        puts stderr [exec tail -20 $log]
        error "ngspice failed on $name"
    }
    set text [slurp $log]
    # "gmin stepping failed" is a warning that source stepping follows, so it is not among these
    foreach pattern {{(?i)^\s*error} {(?i)\serror:} {(?i)no such vector} {(?i)timestep too small} {(?i)^\s*meas\S*\s.*fail}} {
        if {[regexp -line -- $pattern $text match]} {
            puts stderr [exec tail -20 $log]
            error "ngspice reported '$match' on $name"
        }
    }
    return [figures $text]
}
