# Shared parts of the plot scripts

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval plot {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable view "extracted core"
    variable viewNote "output stage and tail DAC extracted (C only), other blocks schematic"
    variable colours {#1f4e9c #c0392b #e67e22 #27ae60 #8e44ad #555555}
}

proc plot::fail {message} {
    return -code error -errorcode {PLOT FAIL} $message
}

# Run a plot's command, and exit 1 with the reason on a failure
proc plot::run {tool command} {
    if {[catch {uplevel 1 $command} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "PLOT"} {
            puts stderr "$tool: $message"
        } else {
            puts stderr "$tool: internal error: [dict get $options -errorinfo]"
        }
        exit 1
    }
}

proc plot::progress {tool message} {
    puts "$tool: $message"
    flush stdout
}

# Read the names of the sign-off corners
proc plot::corners {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root signoff corners.limits.toml]
    }
    set text [figures::readText $path plot::fail]
    set names [regexp -all -inline -line {^\s*name\s*=\s*"([^"]+)"} $text]
    set corners [lmap {line name} $names {set name}]
    if {[llength $corners] == 0} {
        fail "$path names no corner"
    }
    return $corners
}

# Read the min and max of one row of the specification table
proc plot::limits {row {path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root signoff roamod.limits.toml]
    }
    set text [figures::readText $path plot::fail]
    foreach block [split [regsub -all {\[\[spec\]\]} $text \x01] \x01] {
        if {![regexp -line "^\\s*name\\s*=\\s*\"$row\"\\s*$" $block]} {
            continue
        }
        set limits {}
        foreach key {min max} {
            if {[regexp -line "^\\s*$key\\s*=\\s*(\\S+)\\s*$" $block -> value]} {
                if {![string is double -strict $value]} {
                    fail "the $key of row $row in [file tail $path] is not a number: $value"
                }
                dict set limits $key $value
            }
        }
        if {[dict size $limits] != 2} {
            fail "row $row in [file tail $path] has no min and max"
        }
        return [list [dict get $limits min] [dict get $limits max]]
    }
    fail "[file tail $path] has no row $row"
}

# Name the run and its view in a caption
proc plot::caption {runName} {
    variable viewNote
    return "run $runName: $viewNote"
}

# Write rows as an inline gnuplot data block
proc plot::block {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

# Draw a PNG with gnuplot from a script on its standard input
proc plot::draw {output width height body} {
    set script [join [list \
        "set terminal pngcairo size $width,$height font ',9'" \
        "set output '[file normalize $output]'" \
        $body \
        "unset output"] \n]
    file mkdir [file dirname [file normalize $output]]
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        fail "gnuplot failed on $output: $message"
    }
    if {[string trim $message] ne ""} {
        puts "gnuplot: [string trim $message]"
    }
    if {![file isfile $output] || [file size $output] == 0} {
        fail "gnuplot wrote no $output"
    }
}

# Pick a line colour, repeating after the last
proc plot::colour {index} {
    variable colours
    return [lindex $colours [expr {$index % [llength $colours]}]]
}

# Quote a text for a gnuplot string
proc plot::quote {text} {
    return "'[string map {' ''} $text]'"
}
