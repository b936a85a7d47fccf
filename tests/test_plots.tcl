# Plot script tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set testDir [file dirname [file normalize [info script]]]
set rootDir [file dirname $testDir]
set caseDir [file join $testDir cases]
source [file join $rootDir scripts plot_ac.tcl]
source [file join $rootDir scripts plot_dac.tcl]
source [file join $rootDir scripts plot_trim.tcl]

set tempRoot [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set workDir [file join $tempRoot plots_test_[pid]]
file mkdir $workDir

# Place case files in a run folder as signoff lays it out
proc runFolder {name placements} {
    set folder [file join $::workDir $name]
    foreach {case target} $placements {
        file mkdir [file dirname [file join $folder $target]]
        file copy -force [file join $::caseDir $case] [file join $folder $target]
    }
    return $folder
}

proc acFigures {case} {
    set figures [ac::figures [ac::readCurve [file join $::caseDir $case]]]
    return [list [format %.1f [dict get $figures bandwidth_ghz]] [format %.2f [dict get $figures peaking_db]]]
}

# AC response
test ac-pole "a single pole at 10 GHz reads 10 GHz with no peaking" -body {
    acFigures plot_ac_pole.dat
} -result {10.0 0.00}

test ac-peaking "a second-order response with Q of 1 at 10 GHz peaks by 1.25 dB and ends at 12.7 GHz" -body {
    acFigures plot_ac_peaking.dat
} -result {12.7 1.25}

test ac-last-crossing "a dip under -3 dB at 1 GHz is passed over for the last falling crossing" -body {
    acFigures plot_ac_dip.dat
} -result {10.0 0.00}

test ac-garbled "a garbled gain fails" -body {
    ac::readCurve [file join $caseDir plot_ac_garbled.dat]
} -returnCodes error -match glob -result {plot_ac_garbled.dat line 81 is not a row of numbers*}

test ac-missing "a missing record fails" -body {
    ac::readCurve [file join $caseDir plot_ac_none.dat]
} -returnCodes error -match glob -result {missing file *plot_ac_none.dat}

test ac-draw "the plot is drawn from a run folder" -body {
    set folder [runFolder acrun {plot_ac_pole.dat spec/ac/typ/ac.dat plot_ac_peaking.dat spec/ac/slow_hot/ac.dat}]
    set output [file join $workDir ac.png]
    ac::plot $folder $output "test run" {typ slow_hot}
    expr {[file size $output] > 1000}
} -result 1 -output {*wrote*} -match glob

test ac-draw-missing-corner "a run folder without a corner fails" -body {
    set folder [runFolder acshort {plot_ac_pole.dat spec/ac/typ/ac.dat}]
    ac::plot $folder [file join $workDir acshort.png] "test run" {typ slow_hot}
} -returnCodes error -match glob -result {missing file *slow_hot/ac.dat} -output {*reading*}

test ac-command-fails "the command exits with 1 on a run folder without records" -body {
    set status [catch {exec [info nameofexecutable] [file join $rootDir scripts plot_ac.tcl] \
        [file join $workDir norun] [file join $workDir norun.png] "test run"} message options]
    list $status [lindex [dict get $options -errorcode] end] [string match "*missing file*typ/ac.dat*" $message]
} -result {1 1 1}

# DAC transfer curves
test dac-mod "the MOD curve is the high state less the low state, in mA" -body {
    set currents [dac::curve mod [file join $caseDir plot_dac_mod.dat]]
    list [llength $currents] [format %.3f [lindex $currents 0]] [format %.3f [lindex $currents 17]] [format %.3f [lindex $currents end]]
} -result {32 4.500 6.200 7.600}

test dac-bias "the BIAS curve is the high-state current, in mA" -body {
    set currents [dac::curve bias [file join $caseDir plot_dac_bias.dat]]
    list [llength $currents] [format %.3f [lindex $currents 0]] [format %.3f [lindex $currents end]]
} -result {16 6.500 8.525}

test dac-wrong-kind "a MOD sweep read as a BIAS sweep fails" -body {
    dac::curve bias [file join $caseDir plot_dac_mod.dat]
} -returnCodes error -match glob -result {*BIAS sweep holds MOD points}

test dac-missing-point "a MOD sweep without a low-state point fails" -body {
    dac::curve mod [file join $caseDir plot_dac_missing_point.dat]
} -returnCodes error -match glob -result {*holds 63 MOD points, not 64}

test dac-garbled "a garbled current fails" -body {
    dac::curve mod [file join $caseDir plot_dac_garbled.dat]
} -returnCodes error -match glob -result {*garbled number*}

test dac-missing "a missing sweep fails" -body {
    dac::curve mod [file join $caseDir plot_dac_none.dat]
} -returnCodes error -match glob -result {missing file *}

# Trim samples
test trim-values "the trim figures are read by row, corner and sample" -body {
    set values [trimplot::readValues [file join $caseDir plot_trim_values.csv]]
    list [dict get $values mod_untrimmed slow_hot] [dict get $values mod_trimmed typ 2] [dict get $values low_trimmed slow_hot 2] \
        [trimplot::range $values mod_untrimmed]
} -result {{1 5.58 2 5.99} 5.97 1.38 {5.58 6.11 4}}

test trim-strip "each corner sits at its index, its samples spread about it" -body {
    set values [trimplot::readValues [file join $caseDir plot_trim_values.csv]]
    trimplot::strip $values low_trimmed {typ slow_hot} 0.2
} -result {{1.146 1.45} {1.158 1.41} {2.146 1.52} {2.158 1.38}}

test trim-limits "the limits come from the specification table" -body {
    list [plot::limits mod_trimmed] [plot::limits low_trimmed]
} -result {{5.82 6.18} {1.35 1.65}}

test trim-limits-unknown "a row that the table lacks fails" -body {
    plot::limits mod_trim
} -returnCodes error -match glob -result {*has no row mod_trim}

test trim-garbled "a garbled value fails" -body {
    trimplot::readValues [file join $caseDir plot_trim_garbled.csv]
} -returnCodes error -match glob -result {plot_trim_garbled.csv line 5 has a garbled value*}

test trim-no-row "values without the low-state row fail" -body {
    trimplot::readValues [file join $caseDir plot_trim_no_low.csv]
} -returnCodes error -result {plot_trim_no_low.csv has no low_trimmed figures}

test trim-short-row "a row that lacks a sample fails" -body {
    trimplot::readValues [file join $caseDir plot_trim_short_low.csv]
} -returnCodes error -result {plot_trim_short_low.csv holds low_trimmed at other samples than mod_untrimmed}

test trim-missing "a missing values.csv fails" -body {
    trimplot::readValues [file join $caseDir plot_trim_none.csv]
} -returnCodes error -match glob -result {missing file *}

test trim-draw "the plot is drawn from a run folder" -body {
    set folder [runFolder trimrun {plot_trim_values.csv spec/values.csv}]
    set output [file join $workDir trim.png]
    trimplot::plot $folder $output "test run" {typ slow_hot}
    expr {[file size $output] > 1000}
} -result 1 -output {*wrote*} -match glob

test trim-draw-missing-corner "a corner without samples fails" -body {
    set folder [runFolder trimshort {plot_trim_values.csv spec/values.csv}]
    trimplot::plot $folder [file join $workDir trimshort.png] "test run" {typ fast_hot}
} -returnCodes error -match glob -result {there are no mod_untrimmed figures at fast_hot} -output {*reading*}

file delete -force $workDir
cleanupTests
