# Modulation and low-state current before and after trim, from the figures of a sign-off run

source [file join [file dirname [file normalize [info script]]] plot.tcl]

namespace eval trimplot {
    variable rows {mod_untrimmed mod_trimmed low_trimmed}
}

# Read the trim rows of values.csv into {row {corner {sample value}}}, every sample once
proc trimplot::readValues {path} {
    variable rows
    set lines [split [string trim [figures::readText $path plot::fail]] \n]
    set file [file tail $path]

    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        plot::fail "$file line 1 is not the header 'row,where,value,unit,netlist'"
    }
    set values {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        set row [lindex $fields 0]
        if {$row ni $rows} {
            continue
        }
        if {[llength $fields] != 5} {
            plot::fail "$file line $number does not hold five fields: $line"
        }
        lassign $fields row where value unit
        if {![regexp {^(\w+) sample (\d+)$} $where -> corner sample]} {
            plot::fail "$file line $number names no sample: $line"
        }
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            plot::fail "$file line $number has a garbled value: $line"
        }
        if {$unit ne "mA"} {
            plot::fail "$file line $number is in '$unit', not mA: $line"
        }
        if {[dict exists $seen $row $where]} {
            plot::fail "$file line $number repeats $row at $where"
        }
        dict set seen $row $where 1
        dict set values $row $corner $sample $value
    }

    # check that every row covers the same samples
    foreach row $rows {
        if {![dict exists $seen $row]} {
            plot::fail "$file has no $row figures"
        }
    }
    foreach row [lrange $rows 1 end] {
        if {[lsort [dict keys [dict get $seen $row]]] ne [lsort [dict keys [dict get $seen [lindex $rows 0]]]]} {
            plot::fail "$file holds $row at other samples than [lindex $rows 0]"
        }
    }
    return $values
}

# Place each sample of one figure at its corner's index plus an offset
proc trimplot::strip {values row corners offset} {
    set rows {}
    set index 0
    foreach corner $corners {
        incr index
        if {![dict exists $values $row $corner]} {
            plot::fail "there are no $row figures at $corner"
        }
        dict for {sample value} [dict get $values $row $corner] {
            # spread the samples a little so that equal values stay visible
            set position [expr {$index + $offset + 0.012 * (($sample - 1) % 10 - 4.5)}]
            lappend rows [list [format %.3f $position] $value]
        }
    }
    return $rows
}

# Return the least, greatest and count of one figure
proc trimplot::range {values row} {
    set all {}
    dict for {corner samples} [dict get $values $row] {
        lappend all {*}[dict values $samples]
    }
    return [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all] [llength $all]]
}

proc trimplot::plot {runDirectory output runName corners {limitsPath ""}} {
    set path [file join $runDirectory spec values.csv]
    plot::progress plot_trim "reading $path"
    set values [readValues $path]
    foreach row {mod_untrimmed mod_trimmed low_trimmed} {
        lassign [range $values $row] least greatest count
        plot::progress plot_trim [format "%s: %d samples from %.4f to %.4f mA" $row $count $least $greatest]
    }
    lassign [plot::limits mod_trimmed $limitsPath] modMin modMax
    lassign [plot::limits low_trimmed $limitsPath] lowMin lowMax

    set tics [join [lmap corner $corners {format "'%s' %d" $corner [expr {[lsearch $corners $corner] + 1}]}] ", "]
    set xrange "\[0.5:[expr {[llength $corners] + 0.5}]\]"
    set body [join [list \
        [plot::block untrimmed [strip $values mod_untrimmed $corners -0.17]] \
        [plot::block trimmed [strip $values mod_trimmed $corners 0.17]] \
        [plot::block low [strip $values low_trimmed $corners 0.0]] \
        "set multiplot layout 1,2 title [plot::quote "roamod trim over mismatch samples, every corner ($plot::view)"] noenhanced" \
        "set label 1 [plot::quote [plot::caption $runName]] at screen 0.01,0.02 font ',8' noenhanced" \
        "set bmargin 5" \
        "set xrange $xrange" \
        "set xtics ($tics) rotate by -30 noenhanced" \
        "set grid ytics" \
        "set key bottom right" \
        "set title 'modulation current'" \
        "set ylabel 'high-state less low-state current (mA)'" \
        "set yrange \[5.2:6.5\]" \
        "set arrow 1 from graph 0, first $modMin to graph 1, first $modMin nohead dt 2 lw 1.2 lc rgb '#c0392b'" \
        "set arrow 2 from graph 0, first $modMax to graph 1, first $modMax nohead dt 2 lw 1.2 lc rgb '#c0392b'" \
        "plot \$untrimmed with points pt 6 ps 0.7 lc rgb '#888888' title 'before trim (MOD 15, BIAS 8)', \\" \
        "     \$trimmed with points pt 7 ps 0.6 lc rgb '#1f4e9c' title 'after trim', \\" \
        "     NaN with lines dt 2 lw 1.2 lc rgb '#c0392b' title 'limits after trim'" \
        "unset label 1" \
        "set title 'low-state current after trim'" \
        "set ylabel 'VCSEL current, low state (mA)'" \
        "set yrange \[1.3:1.7\]" \
        "set arrow 1 from graph 0, first $lowMin to graph 1, first $lowMin nohead dt 2 lw 1.2 lc rgb '#c0392b'" \
        "set arrow 2 from graph 0, first $lowMax to graph 1, first $lowMax nohead dt 2 lw 1.2 lc rgb '#c0392b'" \
        "plot \$low with points pt 7 ps 0.6 lc rgb '#1f4e9c' title 'after trim', \\" \
        "     NaN with lines dt 2 lw 1.2 lc rgb '#c0392b' title 'limits'" \
        "unset multiplot"] \n]
    plot::draw $output 800 460 $body
    plot::progress plot_trim "wrote $output"
}

proc trimplot::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh scripts/plot_trim.tcl RUN_DIR OUTPUT.png RUN_NAME"
        exit 2
    }
    lassign $arguments runDirectory output runName
    plot::run plot_trim {plot $runDirectory $output $runName [plot::corners]}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    trimplot::main $::argv
}
