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

# Write one DAC's sweep from unit weights: MOD bits of 1 2 4 8 16 units over 45, BIAS bits over 46
proc writeSweep {name kind {weights {}} {unit 100.0} {swap 0} {extra {}}} {
    set folder [file join $::workDir $name]
    file mkdir $folder
    set channel [open [file join $folder dac.dat] w]
    puts $channel "roamod dac sweep"
    if {$kind eq "mod"} {
        if {$weights eq ""} {
            set weights {1 2 4 8 16}
        }
        for {set code 0} {$code < 32} {incr code} {
            set high 7560.0
            set low [expr {$high - [units $code 45 $weights] * $unit}]
            if {$swap} {
                lassign [list $low $high] high low
            }
            puts $channel "mod $code high $high"
            puts $channel "mod $code low $low"
        }
    } else {
        if {$weights eq ""} {
            set weights {1 2 4 8}
        }
        for {set code 0} {$code < 16} {incr code} {
            puts $channel "bias $code [expr {[units $code 46 $weights] * $unit * 1.4}]"
        }
    }
    puts -nonewline $channel $extra
    close $channel
    set channel [open [file join $folder run.log] w]
    puts $channel "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\ndac: done"
    close $channel
    return $folder
}

proc units {code base weights} {
    set units $base
    for {set bit 0} {$bit < [llength $weights]} {incr bit} {
        if {$code >> $bit & 1} {
            set units [expr {$units + [lindex $weights $bit]}]
        }
    }
    return $units
}

# Write an ideal MOD sweep of 100 uA a code with two codes raised
proc writeBumps {name first second} {
    set folder [writeSweep $name mod]
    set channel [open [file join $folder dac.dat] w]
    puts $channel "roamod dac sweep"
    for {set code 0} {$code < 32} {incr code} {
        set bump [expr {$code == 5 ? $first : $code == 20 ? $second : 0.0}]
        set modulation [expr {4500.0 + 100.0 * $code + $bump}]
        puts $channel "mod $code high 7560.0"
        puts $channel "mod $code low [expr {7560.0 - $modulation}]"
    }
    close $channel
    return $folder
}

proc result {figures} {
    return [list [format %.4f [dict get $figures dnl_lsb]] [dict get $figures monotonic]]
}

test dnl-ideal-mod "an ideal MOD sweep has no DNL and is monotonic" -body {
    result [dnl::measure mod [writeSweep idealmod mod]]
} -result {0.0000 1}

test dnl-ideal-bias "an ideal BIAS sweep has no DNL and is monotonic" -body {
    result [dnl::measure bias [writeSweep idealbias bias]]
} -result {0.0000 1}

test dnl-mod-bit3 "MOD3 of 7 units gives a zero step at 7 to 8 and 1.067 LSB at 15 to 16" -body {
    result [dnl::measure mod [writeSweep mod3 mod {1 2 4 7 16}]]
} -result {1.0667 0}

test dnl-bias-bit2 "a BIAS bit of 5 units gives a zero step at 7 to 8" -body {
    result [dnl::measure bias [writeSweep bias2 bias {1 2 5 8}]]
} -result {1.0000 0}

test dnl-bias-falling "a BIAS MSB of 6 units falls at 7 to 8" -body {
    result [dnl::measure bias [writeSweep bias3 bias {1 2 4 6}]]
} -result {2.1538 0}

test dnl-order-large-first "the worst is the larger of two unequal errors, the larger at the lower code" -body {
    result [dnl::measure mod [writeBumps bumps1 60.0 30.0]]
} -result {0.6000 1}

test dnl-order-large-last "the worst is the larger of two unequal errors, the larger at the higher code" -body {
    result [dnl::measure mod [writeBumps bumps2 30.0 60.0]]
} -result {0.6000 1}

test dnl-scale "a unit current twice as large leaves the DNL unchanged" -body {
    result [dnl::measure mod [writeSweep scale mod {1 2 4 7 16} 200.0]]
} -result {1.0667 0}

test dnl-swapped-states "high and low states swapped make the modulation fall, which fails" -body {
    dnl::measure mod [writeSweep swapped mod {} 100.0 1]
} -returnCodes error -match glob -result {the modulation current does not rise*}

test dnl-other-dac "a MOD sweep that holds BIAS points fails" -body {
    dnl::measure mod [writeSweep mixed mod {} 100.0 0 "bias 3 6860.0\n"]
} -returnCodes error -match glob -result {the MOD sweep holds BIAS points}

test dnl-missing-file "a missing sweep fails" -body {
    file mkdir [file join $workDir empty]
    dnl::measure bias [file join $workDir empty]
} -returnCodes error -match glob -result {missing file*}

test dnl-garbled "a garbled current fails" -body {
    dnl::measure bias [writeSweep garbled bias {} 100.0 0 "bias 3 12x4\n"]
} -returnCodes error -match glob -result {*garbled number*}

test dnl-repeated "a repeated point fails" -body {
    dnl::measure bias [writeSweep repeated bias {} 100.0 0 "bias 3 6860.0\n"]
} -returnCodes error -match glob -result {*repeats a point*}

test dnl-unknown-line "a line that is no sweep point fails" -body {
    dnl::measure mod [writeSweep unknown mod {} 100.0 0 "mod 3 middle 5.0\n"]
} -returnCodes error -match glob -result {*is not a sweep point*}

test dnl-missing-point "a missing low state fails" -body {
    set folder [writeSweep short mod]
    set channel [open [file join $folder dac.dat] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder dac.dat] w]
    puts -nonewline $channel [regsub -line {^mod 17 low .*\n} $text ""]
    close $channel
    dnl::measure mod $folder
} -returnCodes error -match glob -result {MOD 17 has no low-state point}

test dnl-missing-bias-code "a missing BIAS code fails" -body {
    set folder [writeSweep shortbias bias]
    set channel [open [file join $folder dac.dat] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder dac.dat] w]
    puts -nonewline $channel [regsub -line {^bias 9 .*\n} $text ""]
    close $channel
    dnl::measure bias $folder
} -returnCodes error -match glob -result {BIAS 9 has no point}

test dnl-missing-log "a sweep without its ngspice log fails" -body {
    set folder [writeSweep nolog mod]
    file delete [file join $folder run.log]
    dnl::measure mod $folder
} -returnCodes error -match glob -result {missing file*run.log}

test dnl-transient-fallback "a sweep point that fell back to a transient operating point fails" -body {
    set folder [writeSweep fallback bias]
    set channel [open [file join $folder run.log] a]
    puts $channel "Note: Transient op started\nNote: Transient op finished successfully"
    close $channel
    dnl::measure bias $folder
} -returnCodes error -match glob -result {run.log shows a transient operating point fallback: Note: Transient op started}

test dnl-unknown-dac "the command line refuses a DAC other than mod and bias" -body {
    catch {exec tclsh $dnlScript [writeSweep cli mod] nokind} message options
    list [dict get $options -errorcode] [string match "*usage*" $message]
} -match glob -result {{CHILDSTATUS * 2} 1}

test dnl-command-line "the command line prints the MOD figures" -body {
    exec tclsh $dnlScript [writeSweep climod mod {1 2 4 7 16}] mod
} -match glob -result "*dnl_lsb = 1.0667\nmonotonic = 0.0000"

file delete -force $workDir
cleanupTests
