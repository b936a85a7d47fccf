# Command line shared by the bench measurements

namespace eval figures {}

# Measure one run folder, print each figure as "name = value", and exit 1 on a failure
proc figures::main {tool errorCode measure format arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh scripts/$tool.tcl DIR"
        exit 2
    }
    if {[catch {{*}$measure [lindex $arguments 0]} figures options]} {
        if {[lindex [dict get $options -errorcode] 0] eq $errorCode} {
            puts stderr "$tool: $figures"
        } else {
            puts stderr "$tool: internal error: [dict get $options -errorinfo]"
        }
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = $format" $name $value]
    }
}

# Read a whole input file, or fail through the caller's own fail command
proc figures::readText {path failCommand} {
    if {![file isfile $path]} {
        {*}$failCommand "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
