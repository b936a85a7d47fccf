# npn13G2 V_CE probes

namespace eval probes {
    variable generator "scripts/npn_probes.tcl"
}

proc probes::fail {message} {
    return -code error -errorcode PROBES $message
}

# Read subcircuits from SPICE files, joining continuation lines
proc probes::readSubcircuits {files} {
    set subcircuits {}
    foreach file $files {
        set channel [open $file r]
        set lines {}
        foreach line [split [read $channel] "\n"] {
            set line [string trim $line]
            if {[string match +* $line] && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $channel

        set current ""
        foreach line $lines {
            set line [string tolower [lindex [split $line ";"] 0]]
            if {$line eq "" || [string match {\**} $line]} {
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set current [lindex $words 1]
                    if {[dict exists $subcircuits $current]} {
                        fail "subcircuit $current is defined twice"
                    }
                    dict set subcircuits $current ports [lrange $words 2 end]
                    dict set subcircuits $current instances {}
                }
                .ends {
                    set current ""
                }
                x* {
                    if {$current eq ""} {
                        continue
                    }
                    set nodes {}
                    foreach word [lrange $words 1 end] {
                        if {[string first = $word] >= 0} {
                            break
                        }
                        lappend nodes $word
                    }
                    if {[llength $nodes] < 2} {
                        fail "instance [lindex $words 0] in $current has no model"
                    }
                    set instances [dict get $subcircuits $current instances]
                    lappend instances [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end]]
                    dict set subcircuits $current instances $instances
                }
            }
        }
        if {$current ne ""} {
            fail "subcircuit $current in $file has no .ends"
        }
    }
    return $subcircuits
}

# Name a node as ngspice does inside an instance path
proc probes::nodeName {path map node} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$node eq "0" || $node eq "gnd"} {
        return 0
    }
    return "$path.$node"
}

# Map a subcircuit's ports to the nodes an instance gives it
proc probes::bindPorts {subcircuits model instance nodes} {
    set ports [dict get $subcircuits $model ports]
    if {[llength $ports] != [llength $nodes]} {
        fail "$instance gives [llength $nodes] nodes to $model, which has [llength $ports]"
    }
    set map {}
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    return $map
}

# Walk the hierarchy and list every leaf device with its model and outer nodes
proc probes::leaves {subcircuits name path map} {
    if {![dict exists $subcircuits $name]} {
        fail "subcircuit $name is not defined"
    }
    set devices {}
    foreach instance [dict get $subcircuits $name instances] {
        lassign $instance instanceName nodes model
        set outer [lmap node $nodes {nodeName $path $map $node}]
        if {![dict exists $subcircuits $model]} {
            lappend devices [list "$path.$instanceName" $model $outer]
            continue
        }
        set inner [bindPorts $subcircuits $model "$path.$instanceName" $outer]
        lappend devices {*}[leaves $subcircuits $model "$path.$instanceName" $inner]
    }
    return $devices
}

# List every npn13G2 with its collector and emitter
proc probes::collect {subcircuits name path map} {
    set devices {}
    foreach leaf [leaves $subcircuits $name $path $map] {
        lassign $leaf device model outer
        if {$model ne "npn13g2"} {
            continue
        }
        if {[llength $outer] != 4} {
            fail "$device has [llength $outer] nodes, an npn13G2 has 4"
        }
        lappend devices [list $device [lindex $outer 0] [lindex $outer 2]]
    }
    return $devices
}

# Find the top instance line in the fixture
proc probes::topInstance {fixture instanceName} {
    set channel [open $fixture r]
    set text [string tolower [read $channel]]
    close $channel
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $instanceName} {
            return [list [lrange $words 1 end-1] [lindex $words end]]
        }
    }
    fail "$fixture has no instance $instanceName"
}

proc probes::voltage {node} {
    if {$node eq "0"} {
        return 0
    }
    return "v($node)"
}

# Write the save list and the per-device maxima as ngspice control blocks
proc probes::generate {files fixture saveFile maxFile} {
    variable generator
    set subcircuits [readSubcircuits $files]
    lassign [topInstance $fixture xdut] nodes model
    if {![dict exists $subcircuits $model]} {
        fail "subcircuit $model is not defined"
    }
    set map [bindPorts $subcircuits $model xdut $nodes]
    set devices [collect $subcircuits $model xdut $map]
    if {[llength $devices] == 0} {
        fail "no npn13G2 found under $model"
    }

    set nodesSaved {}
    foreach device $devices {
        foreach node [lrange $device 1 2] {
            if {$node ne "0" && $node ni $nodesSaved} {
                lappend nodesSaved $node
            }
        }
    }

    set header "* generated by $generator from [join $files { }], do not edit"
    set channel [open $saveFile w]
    puts $channel $header
    puts $channel "* nodes of every npn13G2 collector and emitter, [llength $devices] devices"
    puts $channel ".control"
    foreach node $nodesSaved {
        puts $channel "save [voltage $node]"
    }
    puts $channel ".endc"
    close $channel

    set channel [open $maxFile w]
    puts $channel $header
    puts $channel "* largest V_CE of each npn13G2 over the whole analysis, one line each in vce.dat"
    puts $channel ".control"
    puts $channel "echo \"device vce_max_v\" > vce.dat"
    foreach device $devices {
        lassign $device name collector emitter
        puts $channel "let vce_peak = vecmax([voltage $collector] - [voltage $emitter])"
        puts $channel "echo \"$name \$&vce_peak\" >> vce.dat"
    }
    puts $channel ".endc"
    close $channel
    return [llength $devices]
}

if {[info exists argv0] && [file tail $argv0] eq "npn_probes.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/npn_probes.tcl SAVE_FILE MAX_FILE"
        exit 2
    }
    set files [lsort [glob ip/*.sp]]
    if {[catch {probes::generate $files benches/fixture.sp {*}$argv} count]} {
        puts stderr "npn_probes: $count"
        exit 1
    }
    puts "npn_probes: $count npn13G2 devices written to [join $argv { and }]"
}
