# PRBS7 eye measurement

source [file join [file dirname [file normalize [info script]]] prbs.tcl]
source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval eye {
    variable samplesPerUi 100
    variable minimumRowsPerUi 8
    variable maximumShift 3
    variable minimumCorrelation 0.5
    variable settledRun 5
    variable required {time i_vcsel i_supply v_supply}
}

proc eye::fail {message} {
    return -code error -errorcode {EYE FAIL} $message
}

proc eye::progress {message} {
    puts "eye: $message"
    flush stdout
}

# Read the bench parameters
proc eye::readParameters {path} {
    set text [figures::readText $path eye::fail]

    set parameters {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2
                || ![string is double -strict [lindex $line 1]]
                || [catch {expr {abs([lindex $line 1]) < 1e300}} finite] || !$finite} {
            fail "[file tail $path] line $lineNumber is not 'name value': $line"
        }
        dict set parameters [lindex $line 0] [lindex $line 1]
    }

    foreach name {gbps tlead bits preamble} {
        if {![dict exists $parameters $name]} {
            fail "[file tail $path] has no $name"
        }
    }
    set gbps [dict get $parameters gbps]
    set tlead [dict get $parameters tlead]
    set bits [dict get $parameters bits]
    set preamble [dict get $parameters preamble]
    if {!($gbps > 0)} {
        fail "gbps must be positive, not $gbps"
    }
    if {!($tlead >= 0)} {
        fail "tlead must not be negative, not $tlead"
    }
    if {$bits != 127 && $bits != 32767} {
        fail "bits must be 127 or 32767, the PRBS7 or PRBS15 period, not $bits"
    }
    if {$preamble != round($preamble) || $preamble < 8 || $preamble > $bits} {
        fail "preamble must be a whole number of bits from 8 to $bits, not $preamble"
    }
    if {![dict exists $parameters transistors]} {
        dict set parameters transistors 1
    } elseif {[dict get $parameters transistors] ni {0 1}} {
        fail "transistors must be 1 for a transistor record or 0 for a model record, not [dict get $parameters transistors]"
    }
    dict set parameters bits [expr {int($bits)}]
    dict set parameters preamble [expr {int([dict get $parameters preamble])}]
    dict set parameters ui [expr {1e-9 / [dict get $parameters gbps]}]
    return $parameters
}

# Read the wrdata record
# Every field of a row is summed in one call, which rejects a non-numeric
# field or a NaN far faster than a test of each field.
proc eye::readRecord {path} {
    variable required
    if {![file isfile $path]} {
        fail "missing file $path"
    }
    set channel [open $path r]
    set file [file tail $path]

    # map the columns
    if {[gets $channel header] < 0 || [catch {llength $header} columnCount] || $columnCount == 0
            || [string is double -strict [lindex $header 0]]} {
        close $channel
        fail "$file line 1 is not a line of column names"
    }
    foreach name $required {
        set column($name) [lsearch -exact $header $name]
        if {$column($name) < 0} {
            close $channel
            fail "$file has no column $name (columns: $header)"
        }
    }

    # parse the rows
    set time {}
    set current {}
    set power {}
    set lineNumber 1
    set previous -Inf
    set problem ""
    while {[gets $channel line] >= 0} {
        incr lineNumber
        if {[catch {llength $line} count] || $count != $columnCount} {
            if {[string trim $line] eq ""} {
                continue
            }
            set problem "$file line $lineNumber does not hold $columnCount fields: [string range $line 0 80]"
            break
        }
        if {[catch {::tcl::mathop::+ {*}$line} sum] || !(abs($sum) < 1e300)} {
            set problem "$file line $lineNumber is not a row of numbers: [string range $line 0 80]"
            break
        }
        set now [lindex $line $column(time)]
        if {$now < $previous} {
            set problem "$file line $lineNumber goes back in time ($now s after $previous s)"
            break
        }
        set previous $now
        lappend time $now
        lappend current [lindex $line $column(i_vcsel)]
        lappend power [expr {[lindex $line $column(v_supply)] * [lindex $line $column(i_supply)]}]
    }
    close $channel
    if {$problem ne ""} {
        fail $problem
    }
    if {[llength $time] < 2} {
        fail "$file holds [llength $time] rows of data"
    }

    return [dict create time $time current $current power $power]
}

# Read the largest V_CE of each npn13G2 and pick the worst device
proc eye::readVce {path} {
    set lines [split [figures::readText $path eye::fail] \n]
    set file [file tail $path]

    set worst -Inf
    set worstDevice ""
    set devices {}
    set headerSeen 0
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        if {!$headerSeen} {
            set headerSeen 1
            if {[catch {llength $line} count] || $count != 2 || [lindex $line 0] ne "device" || [lindex $line 1] ne "vce_max_v"} {
                fail "$file line $lineNumber is not the header 'device vce_max_v'"
            }
            continue
        }
        if {[catch {llength $line} count] || $count != 2 || ![string is double -strict [lindex $line 1]]
                || [catch {expr {abs([lindex $line 1]) < 1e300}} finite] || !$finite} {
            fail "$file line $lineNumber is not 'device value': $line"
        }
        lassign $line device value
        if {[dict exists $devices $device]} {
            fail "$file line $lineNumber repeats device $device"
        }
        dict set devices $device $value
        if {$value > $worst} {
            set worst $value
            set worstDevice $device
        }
    }
    if {[dict size $devices] == 0} {
        fail "$file holds no device"
    }
    return [list $worst $worstDevice [dict size $devices]]
}

# Sample a waveform on a uniform grid
proc eye::resample {times values start step count} {
    set last [expr {[llength $times] - 1}]
    set index [lsearch -sorted -real -bisect $times $start]
    if {$index < 0} {
        set index 0
    }
    set result {}
    for {set j 0} {$j < $count} {incr j} {
        set t [expr {$start + $j * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] < $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set y0 [lindex $values $index]
        set y1 [lindex $values $index+1]
        if {$t1 > $t0} {
            lappend result [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
        } else {
            lappend result $y1
        }
    }
    return $result
}

# Find where a sampled waveform crosses a level
# Returns pairs of fractional index and direction (1 rising, -1 falling).
proc eye::crossings {samples level {first 0} {last end}} {
    if {$last eq "end"} {
        set last [expr {[llength $samples] - 1}]
    }
    set result {}
    set previous [lindex $samples $first]
    for {set j [expr {$first + 1}]} {$j <= $last} {incr j} {
        set value [lindex $samples $j]
        if {($previous < $level) != ($value < $level)} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            lappend result [expr {$j - 1 + $fraction}] [expr {$value >= $level ? 1 : -1}]
        }
        set previous $value
    }
    return $result
}

# Return the circular mean of values taken modulo a period
proc eye::circularMean {values period} {
    set pi [expr {acos(-1)}]
    set sine 0.0
    set cosine 0.0
    foreach value $values {
        set angle [expr {2 * $pi * $value / $period}]
        set sine [expr {$sine + sin($angle)}]
        set cosine [expr {$cosine + cos($angle)}]
    }
    set mean [expr {atan2($sine, $cosine) / (2 * $pi) * $period}]
    return [expr {$mean < 0 ? $mean + $period : $mean}]
}

# Return the Pearson correlation of two lists
proc eye::correlation {xs ys} {
    set count [llength $xs]
    set xMean [expr {[::tcl::mathop::+ {*}$xs] / double($count)}]
    set yMean [expr {[::tcl::mathop::+ {*}$ys] / double($count)}]
    set xy 0.0
    set xx 0.0
    set yy 0.0
    foreach x $xs y $ys {
        set dx [expr {$x - $xMean}]
        set dy [expr {$y - $yMean}]
        set xy [expr {$xy + $dx * $dy}]
        set xx [expr {$xx + $dx * $dx}]
        set yy [expr {$yy + $dy * $dy}]
    }
    if {$xx <= 0 || $yy <= 0} {
        return 0.0
    }
    return [expr {$xy / sqrt($xx * $yy)}]
}

# Return the mean of a piecewise linear waveform over a window
proc eye::windowMean {times values start stop} {
    set index [expr {max(0, [lsearch -sorted -real -bisect $times $start])}]
    set last [expr {[llength $times] - 1}]
    set area 0.0
    for {} {$index < $last} {incr index} {
        set t0 [lindex $times $index]
        if {$t0 >= $stop} {
            break
        }
        set t1 [lindex $times $index+1]
        if {$t1 <= $t0} {
            continue
        }
        set y0 [lindex $values $index]
        set y1 [lindex $values $index+1]
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        set slope [expr {($y1 - $y0) / ($t1 - $t0)}]
        set ya [expr {$y0 + $slope * ($a - $t0)}]
        set yb [expr {$y0 + $slope * ($b - $t0)}]
        set area [expr {$area + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# Find the driver delay
# The phase comes from the mid-level crossings, and the whole bits from the
# shift whose bit-centre samples follow the sequence best.
proc eye::findDelay {record parameters bits} {
    variable samplesPerUi
    variable maximumShift
    variable minimumCorrelation
    set ui [dict get $parameters ui]
    set step [expr {$ui / $samplesPerUi}]
    set times [dict get $record time]
    set start [expr {[dict get $parameters tlead] + [dict get $parameters preamble] * $ui}]
    set recordEnd [lindex $times end]

    # sample the nominal window and its mid level
    set period [llength $bits]
    set count [expr {$period * $samplesPerUi + 1}]
    set nominal [resample $times [dict get $record current] $start $step $count]
    set mid [expr {[::tcl::mathop::+ {*}$nominal] / double($count)}]
    set found [crossings $nominal $mid]
    set crossingCount [expr {[llength $found] / 2}]
    if {$crossingCount < 16} {
        fail [format "no eye found: the VCSEL current crosses its mid level of %.4g mA only %d times in %d bits" \
            [expr {$mid * 1e3}] $crossingCount $period]
    }
    set phases [lmap {position direction} $found {expr {fmod($position, $samplesPerUi)}}]
    set phase [expr {[circularMean $phases $samplesPerUi] * $step}]

    # score each whole-bit shift on the bit centres inside the record
    set searchCount [expr {min(int(($recordEnd - $start) / $step) + 1, ($period + $maximumShift + 1) * $samplesPerUi)}]
    set search [resample $times [dict get $record current] $start $step $searchCount]
    set best {}
    for {set shift 0} {$shift <= $maximumShift} {incr shift} {
        set delay [expr {$phase + $shift * $ui}]
        set levels {}
        set expected {}
        for {set k 0} {$k < $period} {incr k} {
            set position [expr {($delay + ($k + 0.5) * $ui) / $step}]
            set j [expr {int($position)}]
            if {$j + 1 >= $searchCount} {
                break
            }
            set fraction [expr {$position - $j}]
            lappend levels [expr {(1 - $fraction) * [lindex $search $j] + $fraction * [lindex $search $j+1]}]
            lappend expected [lindex $bits $k]
        }
        if {[llength $levels] < 100} {
            continue
        }
        set score [correlation $expected $levels]
        progress [format "shift %d UI matches the sequence with correlation %.3f" $shift $score]
        if {$best eq "" || $score > [lindex $best 1]} {
            set best [list $shift $score $delay]
        }
    }
    if {$best eq "" || [lindex $best 1] < $minimumCorrelation} {
        fail "no eye found: no shift of 0 to $maximumShift UI makes the VCSEL current follow the PRBS sequence (correlation below $minimumCorrelation)"
    }
    lassign $best shift score delay
    progress [format "delay %.2f ps (%.3f UI): shift %d UI plus crossing phase %.3f UI" \
        [expr {$delay * 1e12}] [expr {$delay / $ui}] $shift [expr {$phase / $ui}]]
    return $delay
}

# Return the next-to-last bits of runs of at least five, by value
# The last bit of a run is not settled at its centre: the driver's edge into the next bit
# starts half a UI ahead of its mid-level crossing.
proc eye::settledBits {bits} {
    variable settledRun
    set settled {0 {} 1 {}}
    set period [llength $bits]
    for {set k 0} {$k < $period} {incr k} {
        set value [lindex $bits $k]
        if {[lindex $bits [expr {($k + 1) % $period}]] == $value} {
            continue
        }
        set length 1
        while {$length < $period && [lindex $bits [expr {($k - $length + $period) % $period}]] == $value} {
            incr length
        }
        if {$length >= $settledRun} {
            dict lappend settled $value [expr {($k - 1 + $period) % $period}]
        }
    }
    return $settled
}

# Return a list for a progress line, cut after twelve items
proc eye::shortList {items} {
    if {[llength $items] <= 12} {
        return $items
    }
    return "[lrange $items 0 11] and [expr {[llength $items] - 12}] more"
}

# Average the samples over the central 20% of some bits
proc eye::centralMean {samples indices} {
    variable samplesPerUi
    set first [expr {int(round(0.4 * $samplesPerUi))}]
    set last [expr {int(round(0.6 * $samplesPerUi))}]
    set sum 0.0
    set count 0
    foreach k $indices {
        foreach value [lrange $samples [expr {$k * $samplesPerUi + $first}] [expr {$k * $samplesPerUi + $last}]] {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

# Return the mean edge of one direction about its bit boundaries
proc eye::meanEdge {samples bits direction} {
    variable samplesPerUi
    set half [expr {$samplesPerUi / 2}]
    set before [expr {$direction > 0 ? 0 : 1}]
    set boundaries {}
    for {set k 1} {$k < [llength $bits]} {incr k} {
        if {[lindex $bits $k-1] == $before && [lindex $bits $k] != $before} {
            lappend boundaries $k
        }
    }
    set edge {}
    for {set j -$half} {$j <= $half} {incr j} {
        set sum 0.0
        foreach k $boundaries {
            set sum [expr {$sum + [lindex $samples [expr {$k * $samplesPerUi + $j}]]}]
        }
        lappend edge [expr {$sum / [llength $boundaries]}]
    }
    return $edge
}

# Find where the mean rising and falling edges meet
proc eye::crossingLevel {rising falling} {
    variable samplesPerUi
    set half [expr {$samplesPerUi / 2}]
    set difference [lmap r $rising f $falling {expr {$r - $f}}]
    set best {}
    foreach {position direction} [crossings $difference 0.0] {
        if {$direction < 0} {
            continue
        }
        set distance [expr {abs($position - $half)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $position]
        }
    }
    if {$best eq ""} {
        fail "no eye found: the mean rising and falling edges do not meet within half a UI of the bit boundary"
    }
    set position [lindex $best 1]
    set j [expr {int($position)}]
    set fraction [expr {$position - $j}]
    return [expr {(1 - $fraction) * [lindex $rising $j] + $fraction * [lindex $rising $j+1]}]
}

# Measure the crossing times at a level, relative to their boundaries
proc eye::crossingTimes {samples bits level} {
    variable samplesPerUi
    set offsets {}
    set missing 0
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set before [lindex $bits $k-1]
        set after [lindex $bits $k]
        if {$before == $after} {
            continue
        }
        set direction [expr {$after ? 1 : -1}]
        set boundary [expr {$k * $samplesPerUi}]
        set nearest {}
        foreach {position sense} [crossings $samples $level [expr {$boundary - $samplesPerUi}] [expr {$boundary + $samplesPerUi}]] {
            if {$sense == $direction
                    && ($nearest eq "" || abs($position - $boundary) < abs($nearest - $boundary))} {
                set nearest $position
            }
        }
        if {$nearest eq ""} {
            incr missing
        } else {
            lappend offsets [expr {$nearest - $boundary}]
        }
    }
    return [list $offsets $missing]
}

# Measure the eye in one run folder
proc eye::measure {directory} {
    variable samplesPerUi
    variable minimumRowsPerUi

    set parameters [readParameters [file join $directory eye.par]]
    progress "reading [file join $directory eye.dat]"
    set record [readRecord [file join $directory eye.dat]]
    set times [dict get $record time]
    set ui [dict get $parameters ui]
    set period [dict get $parameters bits]
    set bits [prbs::sequence [expr {$period == 127 ? 7 : 15}]]
    progress [format "%d rows from %.4g s to %.4g s, %s Gb/s, %d bits" [llength $times] \
        [lindex $times 0] [lindex $times end] [dict get $parameters gbps] $period]

    # A model record has no transistors, so no V_CE
    set transistors [dict get $parameters transistors]
    if {$transistors} {
        lassign [readVce [file join $directory vce.dat]] vceMax vceDevice deviceCount
        progress [format "largest V_CE %.4f V at %s, of %d npn13G2" $vceMax $vceDevice $deviceCount]
    }

    # check the nominal window against the record
    set nominalStart [expr {[dict get $parameters tlead] + [dict get $parameters preamble] * $ui}]
    set nominalStop [expr {$nominalStart + $period * $ui}]
    if {$nominalStart < [lindex $times 0] || $nominalStop > [lindex $times end]} {
        fail [format "measured window %.4g s to %.4g s lies outside the record (%.4g s to %.4g s)" \
            $nominalStart $nominalStop [lindex $times 0] [lindex $times end]]
    }
    set rows [expr {[lsearch -sorted -real -bisect $times $nominalStop] - [lsearch -sorted -real -bisect $times $nominalStart]}]
    if {$rows < $minimumRowsPerUi * $period} {
        fail "too few rows: $rows in the measured window, at least [expr {$minimumRowsPerUi * $period}] needed"
    }

    # align the window on the driver output
    set delay [findDelay $record $parameters $bits]
    set start [expr {$nominalStart + $delay}]
    set stop [expr {$start + $period * $ui}]
    if {$stop > [lindex $times end]} {
        fail [format "measured window %.4g s to %.4g s, delayed by %.4g s, runs past the end of the record at %.4g s" \
            $start $stop $delay [lindex $times end]]
    }
    set step [expr {$ui / $samplesPerUi}]
    set samples [resample $times [dict get $record current] $start $step [expr {$period * $samplesPerUi + 1}]]

    # take the levels from settled bits
    set settled [settledBits $bits]
    set one [centralMean $samples [dict get $settled 1]]
    set zero [centralMean $samples [dict get $settled 0]]
    set amplitude [expr {$one - $zero}]
    progress [format "one %.4f mA, zero %.4f mA from bits %s and %s" [expr {$one * 1e3}] [expr {$zero * 1e3}] \
        [shortList [dict get $settled 1]] [shortList [dict get $settled 0]]]
    if {!($amplitude > 0)} {
        fail "no eye found: the one level is not above the zero level"
    }

    # scan the sampling phase for the vertical opening
    set opening -Inf
    for {set j 0} {$j < $samplesPerUi} {incr j} {
        set lowestOne Inf
        set highestZero -Inf
        for {set k 0} {$k < $period} {incr k} {
            set value [lindex $samples [expr {$k * $samplesPerUi + $j}]]
            if {[lindex $bits $k]} {
                set lowestOne [expr {min($lowestOne, $value)}]
            } else {
                set highestZero [expr {max($highestZero, $value)}]
            }
        }
        if {$lowestOne - $highestZero > $opening} {
            set opening [expr {$lowestOne - $highestZero}]
            set bestPhase $j
        }
    }
    progress [format "widest vertical opening at %.2f UI after the boundary" [expr {double($bestPhase) / $samplesPerUi}]]

    # find the crossing level from the mean edges
    set level [crossingLevel [meanEdge $samples $bits 1] [meanEdge $samples $bits -1]]

    # measure the spread of the crossing times
    lassign [crossingTimes $samples $bits $level] offsets missing
    if {$missing > 0 || [llength $offsets] == 0} {
        progress "$missing transitions never cross the crossing level within a UI of their boundary, so the eye is closed"
        set horizontal 0.0
    } else {
        set center [circularMean $offsets $samplesPerUi]
        set folded [lmap offset $offsets {
            expr {$offset - $center - $samplesPerUi * round(($offset - $center) / double($samplesPerUi))}
        }]
        set spread [expr {([::tcl::mathfunc::max {*}$folded] - [::tcl::mathfunc::min {*}$folded]) / double($samplesPerUi)}]
        set horizontal [expr {1.0 - $spread}]
        progress [format "%d crossings spread over %.4f UI" [llength $offsets] $spread]
    }

    # average the supply power over the window
    set power [windowMean $times [dict get $record power] $start $stop]
    if {!($power > 0)} {
        fail [format "supply power reads %.4g W: i_supply must be the current drawn from the supply, positive" $power]
    }

    set figures [list \
        vertical_pct [expr {100.0 * $opening / $amplitude}] \
        horizontal_ui $horizontal \
        crossing_pct [expr {100.0 * ($level - $zero) / $amplitude}] \
        amplitude_ma [expr {1e3 * $amplitude}]]
    if {$transistors} {
        lappend figures vce_max_v $vceMax
    }
    return [concat $figures [list power_mw [expr {1e3 * $power}]]]
}

proc eye::main {arguments} {
    figures::main eye EYE eye::measure %.4f $arguments
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    eye::main $::argv
}
