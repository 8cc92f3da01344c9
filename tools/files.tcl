# Whole-file read and write for the project's Tcl scripts

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}
