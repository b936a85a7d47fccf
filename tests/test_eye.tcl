# Eye measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set testDir [file dirname [file normalize [info script]]]
set eyeScript [file join [file dirname $testDir] scripts eye.tcl]
source [file join [file dirname $testDir] scripts prbs.tcl]

set tempRoot [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set workDir [file join $tempRoot eye_test_[pid]]
file mkdir $workDir

# Synthetic single-pole record
# The current steps towards each bit's level with the rising time constant
# during ones and the falling one during zeros, so unequal constants give an
# asymmetric edge. Rows come at a repeating uneven step and at every bit
# boundary.
namespace eval synthetic {
    variable defaults {
        gbps 25 tlead 100e-12 preamble 32 bits 127
        zero 1.5e-3 one 7.5e-3 tauRise 20e-12 tauFall 20e-12 delayUi 1.4
        steps {0.3e-12 0.55e-12 0.4e-12 0.75e-12} tailUi 2.0
        supplyVoltage 3.3 supplyCurrent 29e-3 supplyRamp 2e-3 supplySign 1
        vce {{vce_q1 1.30 50e-12} {vce_q2 1.45 3e-9}}
        columns {} invert 0 flat 0
    }
}

proc synthetic::write {directory args} {
    variable defaults
    set options [dict merge $defaults $args]
    dict with options {}
    set ui [expr {1e-9 / $gbps}]
    set delay [expr {$delayUi * $ui}]
    set stream [prbs::stream $preamble]
    set stop [expr {$tlead + $delay + ([llength $stream] + $tailUi) * $ui}]
    set mid [expr {0.5 * ($one + $zero)}]
    set vceNames [lmap entry $vce {lindex $entry 0}]
    if {$columns eq ""} {
        set columns [concat {time i_vcsel i_supply v_supply} $vceNames]
    }

    # place each vce peak on one row
    set peakRows {}
    foreach entry $vce {
        dict set peakRows [lindex $entry 0] -1
    }

    file mkdir $directory
    set channel [open [file join $directory eye.par] w]
    puts $channel "gbps $gbps\ntlead $tlead\nbits $bits\npreamble $preamble"
    close $channel

    set channel [open [file join $directory vce.dat] w]
    puts $channel "device vce_max_v"
    foreach entry $vce {
        puts $channel "xdut.[lindex $entry 0] [lindex $entry 1]"
    }
    close $channel

    set channel [open [file join $directory eye.dat] w]
    puts $channel " [join [lmap name $columns {format %-15s $name}] { }]"
    set t 0.0
    set row 0
    set bitIndex -1
    set start $mid
    set value $mid
    set stepCount [llength $steps]
    while {$t <= $stop} {
        # follow the bit that holds this time
        set position [expr {($t - $tlead - $delay) / $ui}]
        set index [expr {$position < 0 ? -1 : min(int($position), [llength $stream] - 1)}]
        while {$bitIndex < $index} {
            if {$bitIndex >= 0} {
                set start [expr {$target + ($start - $target) * exp(-$ui / $tau)}]
            }
            incr bitIndex
            set target [expr {[lindex $stream $bitIndex] ^ $invert ? $one : $zero}]
            set tau [expr {$target == $one ? $tauRise : $tauFall}]
        }
        if {$index >= 0 && !$flat} {
            set value [expr {$target + ($start - $target) * exp(-($t - $tlead - $delay - $index * $ui) / $tau)}]
        }

        set field(time) $t
        set field(i_vcsel) $value
        set field(i_supply) [expr {$supplySign * ($supplyCurrent + $supplyRamp * max(0.0, $t - $tlead) / (160 * $ui))}]
        set field(v_supply) $supplyVoltage
        foreach entry $vce {
            lassign $entry name peak peakTime
            set field($name) [expr {0.9 + 0.1 * ($value - $zero) / ($one - $zero)}]
            if {[dict get $peakRows $name] < 0 && $t >= $peakTime} {
                set field($name) $peak
                dict set peakRows $name $row
            }
        }
        puts $channel " [join [lmap name $columns {format %.8e $field($name)}] {  }]"

        # step on, stopping at the next bit boundary as ngspice stops at a breakpoint
        set next [expr {$t + [lindex $steps [expr {$row % $stepCount}]]}]
        set boundary [expr {$tlead + $delay + ($index + 1) * $ui}]
        if {$index + 1 < [llength $stream] && $boundary > $t * (1 + 1e-12) && $boundary < $next} {
            set next $boundary
        }
        set t $next
        incr row
    }
    close $channel
    return $directory
}

# Run the measurement on a folder
proc runEye {directory} {
    set status [catch {exec [info nameofexecutable] $::eyeScript $directory 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict set figures status $status
    dict set figures output $output
    if {[regexp {delay \S+ ps \((\S+) UI\)} $output -> delayUi]} {
        dict set figures delay_ui $delayUi
    }
    return $figures
}

# Check a figure against an expected value
proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return "no $name in the output:\n[dict get $figures output]"
    }
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        return [format "%s = %s, expected %.4f within %.4f" $name $value $expected $tolerance]
    }
    return ok
}

# Return the figures of a synthetic record, written once per case
proc measureCase {name args} {
    global caseFigures
    if {![info exists caseFigures($name)]} {
        puts "  writing and measuring case $name"
        synthetic::write [file join $::workDir $name] {*}$args
        set caseFigures($name) [runEye [file join $::workDir $name]]
    }
    return $caseFigures($name)
}

# Return the expected power for a measured delay
proc expectedPower {figures voltage} {
    set middle [expr {32 + 63.5 + [dict get $figures delay_ui]}]
    return [expr {1e3 * $voltage * (29e-3 + 2e-3 * $middle / 160.0)}]
}

# Edit a copy of a record
proc mutateCase {name source script} {
    set directory [file join $::workDir $name]
    file delete -force $directory
    file copy [file join $::workDir $source] $directory
    uplevel 1 [list set directory $directory]
    uplevel 1 $script
    return $directory
}

proc editLine {path lineNumber replacement} {
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    lset lines [expr {$lineNumber - 1}] $replacement
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc mapRows {path command} {
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set channel [open $path w]
    foreach line $lines {
        puts $channel [{*}$command $line]
    }
    close $channel
}

# Expect a failure with a message
proc failsWith {figures pattern} {
    if {[dict get $figures status] == 0} {
        return "passed, expected a failure:\n[dict get $figures output]"
    }
    if {![regexp -- $pattern [dict get $figures output]]} {
        return "failed without '$pattern':\n[dict get $figures output]"
    }
    return ok
}

set ui25 40e-12
set tau 20e-12
set symmetricVertical [expr {100 * (1 - 2 * exp(-$ui25 / $tau))}]
set symmetricSpread [expr {-$tau / $ui25 * log(1 - exp(-$ui25 / $tau))}]
set goldenShare [expr {100 * (sqrt(5) - 1) / 2}]

# A mid-level crossing comes tau ln 2 after a settled start and earlier after
# a one-bit start, so the found delay lies between the two.
set latestCrossingUi [expr {$tau / $ui25 * log(2)}]
set earliestCrossingUi [expr {$tau / $ui25 * log(2 * (1 - exp(-$ui25 / $tau)))}]
set crossingLagUi [expr {($latestCrossingUi + $earliestCrossingUi) / 2}]
set crossingLagTolerance [expr {($latestCrossingUi - $earliestCrossingUi) / 2 + 0.005}]

puts "eye tests in $workDir"

# nominal symmetric eye

test eye-nominal-1 {symmetric single pole: amplitude is 6 mA} -body {
    near [measureCase nominal] amplitude_ma 6.0 0.03
} -result ok

test eye-nominal-2 {symmetric single pole: vertical opening 1 - 2 exp(-UI/tau)} -body {
    near [measureCase nominal] vertical_pct $symmetricVertical 1.0
} -result ok

test eye-nominal-3 {symmetric single pole: horizontal opening from the settled and unsettled edges} -body {
    near [measureCase nominal] horizontal_ui [expr {1 - $symmetricSpread}] 0.01
} -result ok

test eye-nominal-4 {symmetric single pole: crossing at 50%} -body {
    near [measureCase nominal] crossing_pct 50.0 1.0
} -result ok

test eye-nominal-5 {delay found as 1.4 UI plus the mid-level crossing time} -body {
    near [measureCase nominal] delay_ui [expr {1.4 + $crossingLagUi}] $crossingLagTolerance
} -result ok

test eye-nominal-6 {power is the mean of v_supply*i_supply over the delayed window} -body {
    set figures [measureCase nominal]
    near $figures power_mw [expectedPower $figures 3.3] 0.002
} -result ok

# slow and closed eyes
# With tau equal to the UI the eye centre lies near the end of the input bit,
# so the settled levels read a few percent inside the swing. The opening is
# checked in mA for that reason.

test eye-slow-1 {tau of one UI: vertical opening of 6 mA times 1 - 2/e} -body {
    set figures [measureCase slow tauRise 40e-12 tauFall 40e-12 delayUi 1.0]
    set openingMa [expr {[dict get $figures vertical_pct] * [dict get $figures amplitude_ma] / 100}]
    near [list opening_ma $openingMa output {}] opening_ma [expr {6 * (1 - 2 / exp(1))}] 0.05
} -result ok

test eye-slow-2 {tau of one UI: horizontal opening 1 + ln(1 - 1/e)} -body {
    near [measureCase slow tauRise 40e-12 tauFall 40e-12 delayUi 1.0] horizontal_ui [expr {1 + log(1 - exp(-1))}] 0.015
} -result ok

# The next-to-last bit of a run ends a UI before the next edge's response, so only
# the run's own first edge is still settling: with tau of one UI its residue at the
# centre of that bit is exp(-(L - 1.5 + lag)) of the swing, lag being the crossing
# delay beyond the record's 1 UI. Runs of 5 and 7 ones and of 5 and 6 zeros. The
# level before each run is itself not quite settled, so the jump and its residue are
# a little smaller than this bound; the 0.04 mA tolerance covers that and still
# catches a residue twice or half as large (0.13 mA in all).
test eye-slow-3 {tau of one UI: settled levels read inside 6 mA by the tail of the run's first edge} -body {
    set figures [measureCase slow tauRise 40e-12 tauFall 40e-12 delayUi 1.0]
    set lag [expr {[dict get $figures delay_ui] - 1.0}]
    set residue {}
    foreach length {5 6 7} {
        dict set residue $length [expr {exp(-($length - 1.5 + $lag))}]
    }
    set deficit [expr {([dict get $residue 5] + [dict get $residue 7]) / 2 + ([dict get $residue 5] + [dict get $residue 6]) / 2}]
    near $figures amplitude_ma [expr {6 * (1 - $deficit)}] 0.04
} -result ok

test eye-closed-1 {tau of 1.5 UI: an isolated bit stays short of the crossing, so the eye is closed} -body {
    set figures [measureCase closed tauRise 60e-12 tauFall 60e-12 delayUi 1.0]
    list [expr {[dict get $figures vertical_pct] < 0}] [near $figures horizontal_ui 0.0 1e-9]
} -result {1 ok}

# half swing

test eye-half-1 {half-swing record reads 3 mA} -body {
    near [measureCase half zero 3.0e-3 one 6.0e-3 delayUi 2.9 supplyVoltage 3.465] amplitude_ma 3.0 0.03
} -result ok

test eye-half-2 {half-swing record keeps its shares} -body {
    set figures [measureCase half zero 3.0e-3 one 6.0e-3 delayUi 2.9 supplyVoltage 3.465]
    list [near $figures vertical_pct $symmetricVertical 1.0] [near $figures crossing_pct 50.0 1.0]
} -result {ok ok}

test eye-half-3 {half-swing record needs a shift of 3 UI} -body {
    near [measureCase half zero 3.0e-3 one 6.0e-3 delayUi 2.9 supplyVoltage 3.465] delay_ui [expr {2.9 + $crossingLagUi}] $crossingLagTolerance
} -result ok

test eye-half-4 {half-swing record uses its own supply voltage} -body {
    set figures [measureCase half zero 3.0e-3 one 6.0e-3 delayUi 2.9 supplyVoltage 3.465]
    near $figures power_mw [expectedPower $figures 3.465] 0.002
} -result ok

# asymmetric edges
# With the UI eight time constants long the edges settle, and the settled
# rising and falling edges meet at the golden ratio of the swing.

test eye-fast-rise-1 {fast rise puts the crossing above 50%} -body {
    near [measureCase fastRise gbps 12.5 tauRise 5e-12 tauFall 10e-12 delayUi 2.6] crossing_pct $goldenShare 1.0
} -result ok

test eye-fast-rise-2 {fast rise: eye fully open} -body {
    set figures [measureCase fastRise gbps 12.5 tauRise 5e-12 tauFall 10e-12 delayUi 2.6]
    list [near $figures vertical_pct [expr {100 * (1 - exp(-16) - exp(-8))}] 0.5] \
        [near $figures horizontal_ui 1.0 0.01] [near $figures amplitude_ma 6.0 0.03]
} -result {ok ok ok}

test eye-slow-rise-1 {slow rise puts the crossing below 50%} -body {
    near [measureCase slowRise gbps 12.5 tauRise 10e-12 tauFall 5e-12 delayUi 0.3] crossing_pct [expr {100 - $goldenShare}] 1.0
} -result ok

test eye-slow-rise-2 {slow rise found with no whole-bit shift} -body {
    set figures [measureCase slowRise gbps 12.5 tauRise 10e-12 tauFall 5e-12 delayUi 0.3]
    list [regexp {shift 0 UI plus} [dict get $figures output]] [near $figures amplitude_ma 6.0 0.03]
} -result {1 ok}

# largest V_CE per device

test eye-vce-1 {largest V_CE found on the second device} -body {
    set figures [measureCase vceSecond vce {{vce_q1 1.30 50e-12} {vce_q2 1.45 3e-9}}]
    list [near $figures vce_max_v 1.45 1e-6] [regexp {largest V_CE 1.4500 V at xdut.vce_q2,} [dict get $figures output]]
} -result {ok 1}

test eye-vce-2 {largest V_CE found on the first device} -body {
    set figures [measureCase vceFirst vce {{vce_q1 1.45 50e-12} {vce_q2 1.30 3e-9}}]
    list [near $figures vce_max_v 1.45 1e-6] [regexp {largest V_CE 1.4500 V at xdut.vce_q1,} [dict get $figures output]]
} -result {ok 1}

test eye-vce-3 {record columns found by name in any order} -body {
    set figures [measureCase shuffled vce {{vce_q1 1.20 3e-9} {vce_q2 1.40 50e-12}} \
        columns {time vce_q1 i_supply vce_q2 v_supply i_vcsel}]
    list [near $figures vce_max_v 1.40 1e-6] [near $figures amplitude_ma 6.0 0.03]
} -result {ok ok}

test eye-vce-4 {a device over the limit is not hidden by a negative one} -body {
    near [measureCase vceNegative vce {{vce_q1 -0.20 0} {vce_q2 1.62 0} {vce_q3 0.40 0}}] vce_max_v 1.62 1e-6
} -result ok

# inputs that must fail

test eye-fail-1 {missing eye.dat fails} -body {
    set directory [file join $workDir noRecord]
    file mkdir $directory
    file copy -force [file join $workDir nominal eye.par] $directory
    failsWith [runEye $directory] {missing file .*eye\.dat}
} -result ok

test eye-fail-2 {missing eye.par fails} -body {
    set directory [mutateCase noParameters nominal {file delete [file join $directory eye.par]}]
    failsWith [runEye $directory] {missing file .*eye\.par}
} -result ok

test eye-fail-3 {missing i_supply column fails} -body {
    set directory [mutateCase noSupply nominal {
        mapRows [file join $directory eye.dat] {apply {{line} {lreplace $line 2 2}}}
    }]
    failsWith [runEye $directory] {no column i_supply}
} -result ok

test eye-fail-4 {missing vce.dat fails} -body {
    set directory [mutateCase noVce nominal {file delete [file join $directory vce.dat]}]
    failsWith [runEye $directory] {missing file .*vce\.dat}
} -result ok

test eye-fail-4b {vce.dat with a garbled value fails} -body {
    set directory [mutateCase garbledVce nominal {
        editLine [file join $directory vce.dat] 3 "xdut.vce_q2 1.4.5"
    }]
    failsWith [runEye $directory] {vce.dat line 3 is not 'device value'}
} -result ok

test eye-fail-4c {vce.dat without its header fails} -body {
    set directory [mutateCase headerlessVce nominal {
        editLine [file join $directory vce.dat] 1 "xdut.vce_q0 0.5"
    }]
    failsWith [runEye $directory] {vce.dat line 1 is not the header}
} -result ok

test eye-fail-4d {vce.dat with a repeated device fails} -body {
    set directory [mutateCase repeatedVce nominal {
        editLine [file join $directory vce.dat] 3 "xdut.vce_q1 1.2"
    }]
    failsWith [runEye $directory] {repeats device xdut.vce_q1}
} -result ok

test eye-fail-4e {vce.dat with no device fails} -body {
    set directory [mutateCase emptyVce nominal {
        set channel [open [file join $directory vce.dat] w]
        puts $channel "device vce_max_v"
        close $channel
    }]
    failsWith [runEye $directory] {holds no device}
} -result ok

test eye-fail-5 {garbled number fails with its line} -body {
    set directory [mutateCase garbled nominal {
        editLine [file join $directory eye.dat] 5000 " 2.0e-09  4.5e-03  2.9e-02  3.3e+00  1.0e+00  1.0.0e+00"
    }]
    failsWith [runEye $directory] {line 5000 is not a row of numbers}
} -result ok

test eye-fail-6 {NaN in a row fails} -body {
    set directory [mutateCase notANumber nominal {
        editLine [file join $directory eye.dat] 7000 " 2.8e-09  nan  2.9e-02  3.3e+00  1.0e+00  1.0e+00"
    }]
    failsWith [runEye $directory] {line 7000 is not a row of numbers}
} -result ok

test eye-fail-7 {row with a missing field fails} -body {
    set directory [mutateCase shortRow nominal {
        editLine [file join $directory eye.dat] 3000 " 1.2e-09  4.5e-03  2.9e-02  3.3e+00  1.0e+00"
    }]
    failsWith [runEye $directory] {line 3000 does not hold 6 fields}
} -result ok

test eye-fail-8 {record that ends inside the window fails} -body {
    set directory [mutateCase truncated nominal {
        set path [file join $directory eye.dat]
        set channel [open $path r]
        set lines [split [read -nonewline $channel] \n]
        close $channel
        set channel [open $path w]
        puts $channel [join [lrange $lines 0 10000] \n]
        close $channel
    }]
    failsWith [runEye $directory] {outside the record|past the end of the record}
} -result ok

test eye-fail-9 {record that ends inside the delayed window fails} -body {
    set directory [file join $workDir shortTail]
    synthetic::write $directory tailUi -1.0
    failsWith [runEye $directory] {past the end of the record}
} -result ok

test eye-fail-10 {coarse record has too few rows} -body {
    set directory [file join $workDir coarse]
    synthetic::write $directory steps {10e-12}
    failsWith [runEye $directory] {too few rows}
} -result ok

test eye-fail-11 {flat record has no eye} -body {
    set directory [file join $workDir flat]
    synthetic::write $directory flat 1
    failsWith [runEye $directory] {no eye found}
} -result ok

test eye-fail-12 {inverted data has no eye} -body {
    set directory [file join $workDir inverted]
    synthetic::write $directory invert 1
    failsWith [runEye $directory] {no eye found}
} -result ok

test eye-fail-13 {supply current with the source's sign fails} -body {
    set directory [file join $workDir negativeSupply]
    synthetic::write $directory supplySign -1
    failsWith [runEye $directory] {i_supply must be the current drawn from the supply}
} -result ok

test eye-fail-14 {eye.par without preamble fails} -body {
    set directory [mutateCase noPreamble nominal {
        set channel [open [file join $directory eye.par] w]
        puts $channel "gbps 25\ntlead 100e-12\nbits 127"
        close $channel
    }]
    failsWith [runEye $directory] {has no preamble}
} -result ok

test eye-fail-15 {eye.par with a garbled value fails} -body {
    set directory [mutateCase garbledParameters nominal {
        set channel [open [file join $directory eye.par] w]
        puts $channel "gbps 25G\ntlead 100e-12\nbits 127\npreamble 32"
        close $channel
    }]
    failsWith [runEye $directory] {line 1 is not 'name value'}
} -result ok

test eye-fail-16 {record with time running backwards fails} -body {
    set directory [mutateCase backwards nominal {
        editLine [file join $directory eye.dat] 4000 " 1.0e-12  4.5e-03  2.9e-02  3.3e+00  1.0e+00  1.0e+00"
    }]
    failsWith [runEye $directory] {line 4000 goes back in time}
} -result ok

test eye-fail-17 {empty record fails} -body {
    set directory [mutateCase headerOnly nominal {
        set channel [open [file join $directory eye.dat] w]
        puts $channel " time  i_vcsel  i_supply  v_supply  vce_q1"
        close $channel
    }]
    failsWith [runEye $directory] {holds 0 rows}
} -result ok

# model records and the PRBS15 period

test eye-model-1 {a model record without vce.dat gives every figure but V_CE} -body {
    measureCase nominal
    set directory [mutateCase model nominal {
        file delete [file join $directory vce.dat]
        set channel [open [file join $directory eye.par] a]
        puts $channel "transistors 0"
        close $channel
    }]
    set figures [runEye $directory]
    list [dict get $figures status] [dict exists $figures vce_max_v] \
        [near $figures amplitude_ma 6.0 0.03] [near $figures vertical_pct $symmetricVertical 1.0]
} -result {0 0 ok ok}

test eye-model-2 {a transistors entry other than 0 or 1 fails} -body {
    set directory [mutateCase modelGarbled nominal {
        set channel [open [file join $directory eye.par] a]
        puts $channel "transistors 2"
        close $channel
    }]
    failsWith [runEye $directory] {transistors must be 1 for a transistor record or 0 for a model record, not 2}
} -result ok

test eye-bits-1 {a period other than PRBS7 or PRBS15 fails} -body {
    set directory [mutateCase bits255 nominal {editLine [file join $directory eye.par] 3 "bits 255"}]
    failsWith [runEye $directory] {bits must be 127 or 32767, the PRBS7 or PRBS15 period, not 255}
} -result ok

test eye-bits-2 {a PRBS15 record shorter than its period fails on its window} -body {
    set directory [mutateCase bits32767 nominal {editLine [file join $directory eye.par] 3 "bits 32767"}]
    failsWith [runEye $directory] {measured window .* lies outside the record}
} -result ok

file delete -force $workDir
cleanupTests
