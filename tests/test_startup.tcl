# Start-up measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set testDir [file dirname [file normalize [info script]]]
set caseDir [file join $testDir cases]
source [file join [file dirname $testDir] scripts startup.tcl]

set tempRoot [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set workDir [file join $tempRoot startup_test_[pid]]
file mkdir $workDir

# Synthetic run folder
# The supply ramps linearly to vdd over tramp. After the ramp each current
# relaxes exponentially from (1 + kick) times its final value, and the final
# value sits an offset above the static value that the parameters give.
namespace eval synthetic {
    variable defaults {
        vdd 3.3 tramp 1e-6 tstop 2e-6 step 2e-9
        vcsel_high 7.5e-3 supply_high 36e-3 vcsel_low 1.5e-3 supply_low 36e-3
        tau 50e-9 kick {vcsel_high 0.2 supply_high 0.2 vcsel_low 0.2 supply_low 0.2}
        offset {vcsel_high 0 supply_high 0 vcsel_low 0 supply_low 0}
        reach 1.0 start 0.0 cut 0.0
        log startup_log_normal.txt
    }
}

proc synthetic::write {name args} {
    variable defaults
    set options [dict merge $defaults $args]
    dict with options {}
    set folder [file join $::workDir $name]
    file mkdir $folder

    # parameters and static values
    set channel [open [file join $folder startup.par] w]
    puts $channel "vdd $vdd\ntramp $tramp\ntstop $tstop"
    foreach state {high low} {
        puts $channel "static_vcsel_$state [set vcsel_$state]"
        puts $channel "static_supply_$state [set supply_$state]"
    }
    close $channel

    # one record for each state
    set last [expr {$tstop - $cut}]
    foreach state {high low} {
        set channel [open [file join $folder startup_$state.dat] w]
        puts $channel " time              i_vcsel           i_supply          v_supply"
        set count [expr {int(round($last / $step))}]
        for {set k 0} {$k <= $count} {incr k} {
            set time [expr {$k * $step}]
            set row [list $time]
            foreach current {vcsel supply} {
                set static [set ${current}_$state]
                set final [expr {$static * (1 + [dict get $offset ${current}_$state])}]
                if {$time < $tramp} {
                    set value [expr {$final * $time / $tramp}]
                } else {
                    set value [expr {$final * (1 + [dict get $kick ${current}_$state] * exp(-($time - $tramp) / $tau))}]
                }
                lappend row $value
            }
            set level [expr {$time < $tramp ? $start + ($vdd * $reach - $start) * $time / $tramp : $vdd * $reach}]
            lappend row $level
            puts $channel [join [lmap word $row {format %.10e $word}] "  "]
        }
        close $channel
    }

    file copy -force [file join $::caseDir $log] [file join $folder run.log]
    return $folder
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected within $tolerance"
}

# the time to enter the 1% band after a kick of 20%, tau ln 20
set settleExpected [expr {50.0 * log(20.0)}]

test startup-known "a kicked exponential enters the band after tau ln(kick / 1%)" -body {
    set figures [startup::measure [synthetic::write known]]
    list [near [dict get $figures vcsel_high_settle_ns] $settleExpected 1.0] \
        [near [dict get $figures settle_ns] $settleExpected 1.0] \
        [near [dict get $figures ramp_ns] 1000.0 1e-6] \
        [near [dict get $figures vcsel_low_ma] 1.5 1e-9]
} -result {ok ok ok ok}

test startup-offset "a current settled 0.4% above its static value reads 0.4%" -body {
    set figures [startup::measure [synthetic::write offset \
        offset {vcsel_high 0 supply_high 0 vcsel_low 0.004 supply_low 0}]]
    list [near [dict get $figures vcsel_low_error_pct] 0.4 0.005] [near [dict get $figures settle_error_pct] 0.4 0.005] \
        [near [dict get $figures vcsel_high_error_pct] 0.0 0.005]
} -result {ok ok ok}

test startup-below "a current that rises into the band reads the same time as one that falls" -body {
    set figures [startup::measure [synthetic::write below \
        kick {vcsel_high -0.2 supply_high 0.2 vcsel_low 0.2 supply_low 0.2}]]
    list [near [dict get $figures vcsel_high_settle_ns] $settleExpected 1.0] \
        [near [dict get $figures supply_high_settle_ns] $settleExpected 1.0]
} -result {ok ok}

test startup-worst-first "the worst current is found first in the list" -body {
    set figures [startup::measure [synthetic::write first \
        kick {vcsel_high 0.8 supply_high 0.2 vcsel_low 0.2 supply_low 0.2} \
        offset {vcsel_high -0.006 supply_high 0 vcsel_low 0.002 supply_low 0}]]
    list [near [dict get $figures settle_ns] [expr {50.0 * log(0.8 * 0.994 / 0.016)}] 1.0] \
        [near [dict get $figures settle_error_pct] 0.6 0.005]
} -result {ok ok}

test startup-worst-last "the worst current is found last in the list" -body {
    set figures [startup::measure [synthetic::write last \
        kick {vcsel_high 0.2 supply_high 0.2 vcsel_low 0.2 supply_low 0.8} \
        offset {vcsel_high 0.002 supply_high 0 vcsel_low 0 supply_low -0.006}]]
    list [near [dict get $figures settle_ns] [expr {50.0 * log(0.8 * 0.994 / 0.016)}] 1.0] \
        [near [dict get $figures settle_error_pct] 0.6 0.005]
} -result {ok ok}

test startup-settled-early "a current already in the band when the ramp ends reads zero" -body {
    set figures [startup::measure [synthetic::write early \
        kick {vcsel_high 0.005 supply_high 0.2 vcsel_low 0.2 supply_low 0.2}]]
    near [dict get $figures vcsel_high_settle_ns] 0.0 1e-9
} -result ok

test startup-short-ramp "a supply that stops at 95% fails" -body {
    startup::measure [synthetic::write short reach 0.95]
} -returnCodes error -match glob -result {*supply reads 3.135 V at 1 us, after the ramp should have reached 3.3 V}

test startup-no-ramp "a supply that starts at its final level fails" -body {
    startup::measure [synthetic::write flat start 3.3]
} -returnCodes error -match glob -result {*supply starts at 3.3 V, not from 0 V}

test startup-cut "a record cut short fails" -body {
    startup::measure [synthetic::write cut cut 0.3e-6]
} -returnCodes error -match glob -result {the high-state record is cut short at 1.7 us of 2 us}

test startup-dead "a DC solution that does not drive the VCSEL fails" -body {
    startup::measure [synthetic::write dead vcsel_high 1.6e-3]
} -returnCodes error -match glob -result {*differ by 0.1 mA*}

test startup-fallback "an operating point that fell back to a transient one fails" -body {
    startup::measure [synthetic::write fallback log startup_log_fallback_low.txt]
} -returnCodes error -result {the low-state operating point fell back to a transient one, so it is no static value}

test startup-log-missing-state "a log without the high-state operating point fails" -body {
    startup::measure [synthetic::write nohigh log startup_log_no_high.txt]
} -returnCodes error -match glob -result {*no finished operating point for the high state}

test startup-missing-record "a missing record fails" -body {
    set folder [synthetic::write missing]
    file delete [file join $folder startup_low.dat]
    startup::measure $folder
} -returnCodes error -match glob -result {missing file*startup_low.dat}

test startup-missing-log "a missing log fails" -body {
    set folder [synthetic::write nolog]
    file delete [file join $folder run.log]
    startup::measure $folder
} -returnCodes error -match glob -result {missing file*run.log}

test startup-garbled-record "a record with a garbled number fails" -body {
    set folder [synthetic::write garbled]
    file copy -force [file join $caseDir startup_record_garbled.dat] [file join $folder startup_high.dat]
    startup::measure $folder
} -returnCodes error -match glob -result {startup_high.dat line 4 is not a row of numbers:*nan*}

test startup-missing-static "parameters without a static value fail" -body {
    set folder [synthetic::write nostatic]
    file copy -force [file join $caseDir startup_par_missing.par] [file join $folder startup.par]
    startup::measure $folder
} -returnCodes error -result {startup.par has no static_vcsel_low}

test startup-garbled-static "a static value with a stray word fails" -body {
    set folder [synthetic::write badstatic]
    file copy -force [file join $caseDir startup_par_garbled.par] [file join $folder startup.par]
    startup::measure $folder
} -returnCodes error -match glob -result {startup.par line 6 is not 'name value'*}

test startup-command "the command prints figures and exits 0" -body {
    set output [exec [info nameofexecutable] [file join [file dirname $testDir] scripts startup.tcl] [synthetic::write command]]
    regexp -line {^settle_error_pct = 0\.0\d+$} $output
} -result 1

test startup-command-fails "the command exits 1 on a missing folder" -body {
    catch {exec [info nameofexecutable] [file join [file dirname $testDir] scripts startup.tcl] [file join $workDir none]} message options
    list [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] end]
} -result {CHILDSTATUS 1}

file delete -force $workDir
cleanupTests
