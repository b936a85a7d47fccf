# DAC linearity measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set testDir [file dirname [file normalize [info script]]]
set rootDir [file dirname $testDir]
set dnlScript [file join $rootDir scripts dnl.tcl]
source $dnlScript

set tempRoot [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set workDir [file join $tempRoot dnl_test_[pid]]
file mkdir $workDir

# Write a sweep from unit weights: MOD bits of 1 2 4 8 16 units over 45, BIAS bits over 46
proc writeSweep {name {modWeights {1 2 4 8 16}} {biasWeights {1 2 4 8}} {unit 100.0} {swap 0} {extra {}}} {
    set folder [file join $::workDir $name]
    file mkdir $folder
    set channel [open [file join $folder dac.dat] w]
    puts $channel "roamod dac sweep"
    for {set code 0} {$code < 32} {incr code} {
        set units 45
        for {set bit 0} {$bit < 5} {incr bit} {
            if {$code >> $bit & 1} {
                set units [expr {$units + [lindex $modWeights $bit]}]
            }
        }
        set high 7560.0
        set low [expr {$high - $units * $unit}]
        if {$swap} {
            lassign [list $low $high] high low
        }
        puts $channel "mod $code high $high"
        puts $channel "mod $code low $low"
    }
    for {set code 0} {$code < 16} {incr code} {
        set units 46
        for {set bit 0} {$bit < 4} {incr bit} {
            if {$code >> $bit & 1} {
                set units [expr {$units + [lindex $biasWeights $bit]}]
            }
        }
        puts $channel "bias $code [expr {$units * 140.0}]"
    }
    puts -nonewline $channel $extra
    close $channel
    set channel [open [file join $folder run.log] w]
    puts $channel "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\ndac: done"
    close $channel
    return $folder
}

proc figure {figures name} {
    return [format %.4f [dict get $figures $name]]
}

test dnl-ideal "an ideal sweep has no DNL and is monotonic" -body {
    set figures [dnl::measure [writeSweep ideal]]
    list [figure $figures dnl_worst_lsb] [dict get $figures monotonic]
} -result {0.0000 1}

test dnl-mod-bit3 "MOD3 of 7 units gives a zero step at 7 to 8 and 1.067 LSB at 15 to 16" -body {
    set figures [dnl::measure [writeSweep mod3 {1 2 4 7 16}]]
    list [figure $figures dnl_mod_lsb] [figure $figures dnl_bias_lsb] [figure $figures dnl_worst_lsb] [dict get $figures monotonic]
} -result {1.0667 0.0000 1.0667 0}

test dnl-bias-worst "a BIAS bit of 5 units is the worst when MOD is clean: a zero step at 7 to 8" -body {
    set figures [dnl::measure [writeSweep bias2 {1 2 4 8 16} {1 2 5 8}]]
    list [figure $figures dnl_mod_lsb] [figure $figures dnl_bias_lsb] [figure $figures dnl_worst_lsb]
} -result {0.0000 1.0000 1.0000}

test dnl-order-mod-first "the worst is the larger of unequal errors, MOD larger" -body {
    set figures [dnl::measure [writeSweep order1 {1 2 4 9 16} {1 2 4 9}]]
    list [figure $figures dnl_mod_lsb] [figure $figures dnl_bias_lsb] [figure $figures dnl_worst_lsb]
} -result {1.0000 0.8750 1.0000}

test dnl-order-bias-first "the worst is the larger of unequal errors, BIAS larger and falling at 7 to 8" -body {
    set figures [dnl::measure [writeSweep order2 {1 2 4 8 17} {1 2 4 6}]]
    list [figure $figures dnl_mod_lsb] [figure $figures dnl_bias_lsb] [figure $figures dnl_worst_lsb] [dict get $figures monotonic]
} -result {0.9375 2.1538 2.1538 0}

test dnl-scale "a unit current twice as large leaves the DNL unchanged" -body {
    set figures [dnl::measure [writeSweep scale {1 2 4 7 16} {1 2 4 8} 200.0]]
    figure $figures dnl_mod_lsb
} -result {1.0667}

test dnl-swapped-states "high and low states swapped make the modulation fall, which fails" -body {
    dnl::measure [writeSweep swapped {1 2 4 8 16} {1 2 4 8} 100.0 1]
} -returnCodes error -match glob -result {the modulation current does not rise*}

test dnl-missing-file "a missing sweep fails" -body {
    file mkdir [file join $workDir empty]
    dnl::measure [file join $workDir empty]
} -returnCodes error -match glob -result {missing file*}

test dnl-garbled "a garbled current fails" -body {
    dnl::measure [writeSweep garbled {1 2 4 8 16} {1 2 4 8} 100.0 0 "bias 3 12x4\n"]
} -returnCodes error -match glob -result {*garbled number*}

test dnl-repeated "a repeated point fails" -body {
    dnl::measure [writeSweep repeated {1 2 4 8 16} {1 2 4 8} 100.0 0 "bias 3 6860.0\n"]
} -returnCodes error -match glob -result {*repeats a point*}

test dnl-unknown-line "a line that is no sweep point fails" -body {
    dnl::measure [writeSweep unknown {1 2 4 8 16} {1 2 4 8} 100.0 0 "mod 3 middle 5.0\n"]
} -returnCodes error -match glob -result {*is not a sweep point*}

test dnl-missing-point "a missing low state fails" -body {
    set folder [writeSweep short]
    set channel [open [file join $folder dac.dat] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder dac.dat] w]
    puts -nonewline $channel [regsub -line {^mod 17 low .*\n} $text ""]
    close $channel
    dnl::measure $folder
} -returnCodes error -match glob -result {MOD 17 has no low-state point}

test dnl-missing-log "a sweep without its ngspice log fails" -body {
    set folder [writeSweep nolog]
    file delete [file join $folder run.log]
    dnl::measure $folder
} -returnCodes error -match glob -result {missing file*run.log}

test dnl-transient-fallback "a sweep point that fell back to a transient operating point fails" -body {
    set folder [writeSweep fallback]
    set channel [open [file join $folder run.log] a]
    puts $channel "Note: Transient op started\nNote: Transient op finished successfully"
    close $channel
    dnl::measure $folder
} -returnCodes error -match glob -result {run.log shows a transient operating point fallback: Note: Transient op started}

file delete -force $workDir
cleanupTests
