# MOD and BIAS DAC transfer curves at every corner

source [file join [file dirname [file normalize [info script]]] plot.tcl]
source [file join [file dirname [file normalize [info script]]] dnl.tcl]

namespace eval dac {}

# Return the currents in mA by code: modulation (high less low) for MOD, high state for BIAS
proc dac::curve {kind path} {
    if {[catch {dnl::readSweep $path} sweep]} {
        plot::fail $sweep
    }
    set other [dict get {mod bias bias mod} $kind]
    if {[dict size [dict get $sweep $other]] > 0} {
        plot::fail "[file tail $path] of the [string toupper $kind] sweep holds [string toupper $other] points"
    }
    set table [dict get $sweep $kind]
    set codes [expr {$kind eq "mod" ? 32 : 16}]
    set points [expr {$kind eq "mod" ? 64 : 16}]
    if {[dict size $table] != $points} {
        plot::fail "[file tail $path] holds [dict size $table] [string toupper $kind] points, not $points"
    }

    set currents {}
    for {set code 0} {$code < $codes} {incr code} {
        if {$kind eq "mod"} {
            foreach state {high low} {
                if {![dict exists $table [list $code $state]]} {
                    plot::fail "[file tail $path] has no $state-state point at MOD $code"
                }
            }
            set microamps [expr {[dict get $table [list $code high]] - [dict get $table [list $code low]]}]
        } else {
            if {![dict exists $table $code]} {
                plot::fail "[file tail $path] has no point at BIAS $code"
            }
            set microamps [dict get $table $code]
        }
        lappend currents [expr {$microamps / 1e3}]
    }
    return $currents
}

proc dac::plot {kind runDirectory output runName corners} {
    set blocks {}
    set curves {}
    set index 0
    foreach corner $corners {
        set path [file join $runDirectory spec ${kind}_dac $corner dac.dat]
        plot::progress plot_dac "reading $path"
        set currents [curve $kind $path]
        plot::progress plot_dac [format "%s: %.3f mA at code 0 to %.3f mA at code %d" \
            $corner [lindex $currents 0] [lindex $currents end] [expr {[llength $currents] - 1}]]
        set code -1
        lappend blocks [plot::block dac$index [lmap current $currents {list [incr code] [format %.5f $current]}]]
        set colour [plot::colour $index]
        lappend curves "\$dac$index with linespoints pt 7 ps 0.5 lw 1.2 lc rgb '$colour' title [plot::quote $corner]"
        incr index
    }

    if {$kind eq "mod"} {
        set title "roamod MOD DAC: modulation current against MOD code, BIAS 15, every corner"
        set ylabel "high-state less low-state VCSEL current (mA)"
        set xrange "\[-0.5:31.5\]"
        set xtics 4
    } else {
        set title "roamod BIAS DAC: high-state VCSEL current against BIAS code, MOD 15, every corner"
        set ylabel "high-state VCSEL current (mA)"
        set xrange "\[-0.5:15.5\]"
        set xtics 1
    }
    set body [join $blocks \n]
    append body \n[join [list \
        "set title [plot::quote "$title ($plot::view)"] noenhanced" \
        "set label 1 [plot::quote [plot::caption $runName]] at screen 0.01,0.02 font ',8' noenhanced" \
        "set bmargin 5" \
        "set xrange $xrange" \
        "set xtics $xtics" \
        "set xlabel '[string toupper $kind] code'" \
        "set ylabel [plot::quote $ylabel]" \
        "set grid" \
        "set key left top noenhanced" \
        "plot [join $curves {, }]"] \n]
    plot::draw $output 800 480 $body
    plot::progress plot_dac "wrote $output"
}

proc dac::main {arguments} {
    lassign $arguments runDirectory kind output runName
    if {[llength $arguments] != 4 || $kind ni {mod bias}} {
        puts stderr "usage: tclsh scripts/plot_dac.tcl RUN_DIR mod|bias OUTPUT.png RUN_NAME"
        exit 2
    }
    plot::run plot_dac {plot $kind $runDirectory $output $runName [plot::corners]}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    dac::main $::argv
}
