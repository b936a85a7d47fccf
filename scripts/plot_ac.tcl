# AC response plot of the ac bench at every corner

source [file join [file dirname [file normalize [info script]]] plot.tcl]

namespace eval ac {
    variable reference 100e6
}

# Read the wrdata record: frequency and |i(vlaser)| for a 1 V differential input
proc ac::readCurve {path} {
    set lines [split [string trim [figures::readText $path plot::fail]] \n]
    set file [file tail $path]

    if {[lindex $lines 0 0] ne "frequency" || [lindex $lines 0 1] ne "gain" || [llength [lindex $lines 0]] != 2} {
        plot::fail "$file line 1 is not the header 'frequency gain'"
    }
    set curve {}
    set previous 0.0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != 2} {
            plot::fail "$file line $number does not hold two fields: $line"
        }
        lassign $line frequency gain
        if {![string is double -strict $frequency] || ![string is double -strict $gain]
                || [catch {expr {abs($frequency) + abs($gain) < 1e300}} finite] || !$finite} {
            plot::fail "$file line $number is not a row of numbers: $line"
        }
        if {!($frequency > $previous)} {
            plot::fail "$file line $number does not rise in frequency: $line"
        }
        if {!($gain > 0)} {
            plot::fail "$file line $number has no positive gain: $line"
        }
        lappend curve [list $frequency $gain]
        set previous $frequency
    }
    if {[llength $curve] < 2} {
        plot::fail "$file holds [llength $curve] rows of data"
    }
    return $curve
}

# Measure the gain at 100 MHz, the -3 dB bandwidth on the last falling crossing and the peaking, as the bench does
proc ac::figures {curve} {
    variable reference
    set first [lindex $curve 0 0]
    set last [lindex $curve end 0]
    if {$reference < $first || $reference > $last} {
        plot::fail "the curve from $first to $last Hz does not hold the reference point at $reference Hz"
    }

    # interpolate the reference gain
    foreach point [lrange $curve 1 end] previous [lrange $curve 0 end-1] {
        lassign $previous f0 g0
        lassign $point f1 g1
        if {$f1 >= $reference} {
            set low [expr {$g0 + ($g1 - $g0) * ($reference - $f0) / ($f1 - $f0)}]
            break
        }
    }

    # find the last falling crossing of the -3 dB level
    set edge [expr {$low / sqrt(2)}]
    set bandwidth ""
    foreach point [lrange $curve 1 end] previous [lrange $curve 0 end-1] {
        lassign $previous f0 g0
        lassign $point f1 g1
        if {$g0 >= $edge && $g1 < $edge} {
            set bandwidth [expr {$f0 + ($f1 - $f0) * ($edge - $g0) / ($g1 - $g0)}]
        }
    }
    if {$bandwidth eq ""} {
        plot::fail "the gain never falls below 3 dB under its value at $reference Hz"
    }

    set peak [tcl::mathfunc::max {*}[lmap point $curve {lindex $point 1}]]
    return [dict create low $low bandwidth_ghz [expr {$bandwidth / 1e9}] peaking_db [expr {20 * log10($peak / $low)}]]
}

proc ac::plot {runDirectory output runName corners} {
    set blocks {}
    set curves {}
    set marks {}
    set index 0
    foreach corner $corners {
        set path [file join $runDirectory spec ac $corner ac.dat]
        plot::progress plot_ac "reading $path"
        set curve [readCurve $path]
        set figures [figures $curve]
        dict with figures {}
        plot::progress plot_ac [format "%s: bandwidth %.2f GHz, peaking %.2f dB" $corner $bandwidth_ghz $peaking_db]

        # normalise to the reference gain
        set rows [lmap point $curve {
            list [expr {[lindex $point 0] / 1e9}] [format %.4f [expr {20 * log10([lindex $point 1] / $low)}]]
        }]
        lappend blocks [plot::block curve$index $rows]
        set colour [plot::colour $index]
        set title [format "%s: %.1f GHz, peaking %.1f dB" $corner $bandwidth_ghz $peaking_db]
        lappend curves "\$curve$index with lines lw 1.5 lc rgb '$colour' title [plot::quote $title]"
        lappend marks [list $bandwidth_ghz -3.0 $colour]
        incr index
    }

    set body [join $blocks \n]
    append body \n[join [list \
        "set title [plot::quote "roamod VCSEL current response, differential input, every corner ($plot::view)"] noenhanced" \
        "set label 1 [plot::quote [plot::caption $runName]] at screen 0.01,0.02 font ',8' noenhanced" \
        "set bmargin 5" \
        "set logscale x" \
        "set xrange \[0.1:100\]" \
        "set yrange \[-15:5\]" \
        "set xlabel 'frequency (GHz)'" \
        "set ylabel 'i(VCSEL) relative to 100 MHz (dB)'" \
        "set grid" \
        "set key left bottom noenhanced" \
        "set arrow 1 from graph 0, first -3 to graph 1, first -3 nohead dt 2 lc rgb '#777777'" \
        "set label 2 '-3 dB' at 0.12,-2.4 tc rgb '#777777'"] \n]
    set index 0
    foreach mark $marks {
        lassign $mark x y colour
        append body "\nset object [expr {$index + 1}] circle at first $x,$y size screen 0.005 fc rgb '$colour' fs solid front"
        incr index
    }
    append body "\nplot [join $curves {, }]"
    plot::draw $output 800 480 $body
    plot::progress plot_ac "wrote $output"
}

proc ac::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh scripts/plot_ac.tcl RUN_DIR OUTPUT.png RUN_NAME"
        exit 2
    }
    lassign $arguments runDirectory output runName
    plot::run plot_ac {plot $runDirectory $output $runName [plot::corners]}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ac::main $::argv
}
