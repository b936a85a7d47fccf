# Supply-ramp start-up measurement

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval startup {
    variable states {high low}
    variable currents {vcsel supply}
    variable band 0.01
    variable supplyTolerance 1e-3
    variable leastModulation 3e-3
    variable leastRows 10
    variable required {time i_vcsel i_supply v_supply}
    variable parameterNames {vdd tramp tstop static_vcsel_high static_supply_high static_vcsel_low static_supply_low}
}

proc startup::fail {message} {
    return -code error -errorcode {STARTUP FAIL} $message
}

proc startup::progress {message} {
    puts "startup: $message"
    flush stdout
}

proc startup::isNumber {word} {
    expr {[string is double -strict $word] && ![catch {expr {abs($word) < 1e300}} finite] && $finite}
}

# Read "name value" lines of the bench parameters and static values
proc startup::readParameters {path} {
    variable parameterNames
    set text [figures::readText $path startup::fail]
    set file [file tail $path]

    set parameters {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2 || ![isNumber [lindex $line 1]]} {
            fail "$file line $lineNumber is not 'name value': $line"
        }
        lassign $line name value
        if {[dict exists $parameters $name]} {
            fail "$file gives $name twice"
        }
        dict set parameters $name $value
    }
    foreach name $parameterNames {
        if {![dict exists $parameters $name]} {
            fail "$file has no $name"
        }
    }

    # check the values against each other
    dict with parameters {
        if {!($vdd > 0)} {
            fail "$file gives a supply of $vdd V"
        }
        if {!($tramp > 0) || !($tstop > $tramp)} {
            fail "$file gives a ramp of $tramp s in a record of $tstop s"
        }
        foreach name {static_supply_high static_supply_low static_vcsel_low} {
            if {!([set $name] > 0)} {
                fail "$file gives $name = [set $name] A, so the DC solution draws no current"
            }
        }
    }
    return $parameters
}

# Read one record of time, currents and supply voltage
proc startup::readRecord {path} {
    variable required
    variable leastRows
    if {![file isfile $path]} {
        fail "missing file $path"
    }
    set file [file tail $path]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    # map the columns
    set header [lindex $lines 0]
    if {[catch {llength $header} columnCount] || $columnCount == 0 || [isNumber [lindex $header 0]]} {
        fail "$file line 1 is not a line of column names"
    }
    foreach name $required {
        set column($name) [lsearch -exact $header $name]
        if {$column($name) < 0} {
            fail "$file has no column $name (columns: $header)"
        }
    }

    # parse the rows
    set record [dict create time {} vcsel {} supply {} voltage {}]
    set previous -Inf
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        if {[catch {llength $line} count] || $count != $columnCount} {
            fail "$file line $lineNumber does not hold $columnCount fields: [string range $line 0 80]"
        }
        foreach word $line {
            if {![isNumber $word]} {
                fail "$file line $lineNumber is not a row of numbers: [string range $line 0 80]"
            }
        }
        set now [lindex $line $column(time)]
        if {$now <= $previous} {
            fail "$file line $lineNumber does not move forward in time ($now s after $previous s)"
        }
        set previous $now
        dict lappend record time $now
        dict lappend record vcsel [lindex $line $column(i_vcsel)]
        dict lappend record supply [lindex $line $column(i_supply)]
        dict lappend record voltage [lindex $line $column(v_supply)]
    }
    if {[llength [dict get $record time]] < $leastRows} {
        fail "$file holds [llength [dict get $record time]] rows, too few for a ramp"
    }
    return $record
}

# Check that each state's operating point was solved without the transient fallback
proc startup::checkLog {path} {
    variable states
    set text [figures::readText $path startup::fail]
    set file [file tail $path]
    set lines [split $text \n]
    foreach state $states {
        set start [lsearch -exact $lines "startup: operating point, $state state"]
        set end [lsearch -exact $lines "startup: done, $state state"]
        if {$start < 0 || $end < $start} {
            fail "$file shows no finished operating point for the $state state"
        }
        foreach line [lrange $lines $start $end] {
            if {[string match "*Transient op*" $line]} {
                fail "the $state-state operating point fell back to a transient one, so it is no static value"
            }
        }
    }
}

# Check that the record ramps from 0 V to the supply and runs to its end
proc startup::checkRamp {state record parameters} {
    variable supplyTolerance
    set vdd [dict get $parameters vdd]
    set tramp [dict get $parameters tramp]
    set tstop [dict get $parameters tstop]
    set time [dict get $record time]
    set voltage [dict get $record voltage]

    if {[lindex $time end] < $tstop * (1 - 1e-6)} {
        fail [format "the %s-state record is cut short at %.4g us of %.4g us" $state \
            [expr {[lindex $time end] * 1e6}] [expr {$tstop * 1e6}]]
    }
    if {abs([lindex $voltage 0]) > 0.01 * $vdd} {
        fail [format "the %s-state supply starts at %.4g V, not from 0 V" $state [lindex $voltage 0]]
    }
    foreach now $time level $voltage {
        if {$now >= $tramp && abs($level - $vdd) > $supplyTolerance * $vdd} {
            fail [format "the %s-state supply reads %.4g V at %.4g us, after the ramp should have reached %.4g V" \
                $state $level [expr {$now * 1e6}] $vdd]
        }
    }
}

# Worst deviation from the static value over the settled window, in percent,
# and the time after the end of the ramp at which the current stays within the band
proc startup::settling {time values static tramp windowStart} {
    variable band
    set limit [expr {$band * abs($static)}]

    set error 0.0
    foreach now $time value $values {
        if {$now >= $windowStart} {
            set error [expr {max($error, abs($value - $static) / abs($static) * 100)}]
        }
    }

    # find the last sample outside the band, then interpolate where the band is entered
    set last -1
    for {set k [expr {[llength $values] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $values $k] - $static) > $limit} {
            set last $k
            break
        }
    }
    if {$last < 0} {
        set entered [lindex $time 0]
    } elseif {$last == [llength $values] - 1} {
        set entered [lindex $time end]
    } else {
        set before [expr {[lindex $values $last] - $static}]
        set after [expr {[lindex $values $last+1] - $static}]
        set edge [expr {$before > 0 ? $limit : -$limit}]
        set share [expr {($before - $edge) / ($before - $after)}]
        set entered [expr {[lindex $time $last] + $share * ([lindex $time $last+1] - [lindex $time $last])}]
    }
    return [list $error [expr {max(0.0, $entered - $tramp)}]]
}

proc startup::measure {directory} {
    variable states
    variable currents
    variable leastModulation

    set parameters [readParameters [file join $directory startup.par]]
    checkLog [file join $directory run.log]
    set tramp [dict get $parameters tramp]
    set tstop [dict get $parameters tstop]
    set windowStart [expr {($tramp + $tstop) / 2}]

    # a start into a dead state would match a dead DC solution, so the DC solution must drive the VCSEL
    set modulation [expr {[dict get $parameters static_vcsel_high] - [dict get $parameters static_vcsel_low]}]
    if {$modulation < $leastModulation} {
        fail [format "the static VCSEL currents differ by %.4g mA between the states, under %.4g mA" \
            [expr {$modulation * 1e3}] [expr {$leastModulation * 1e3}]]
    }

    set figures [list ramp_ns [expr {$tramp * 1e9}]]
    foreach state $states {
        lappend figures vcsel_${state}_ma [expr {[dict get $parameters static_vcsel_$state] * 1e3}]
        lappend figures supply_${state}_ma [expr {[dict get $parameters static_supply_$state] * 1e3}]
    }

    set worstError {}
    set worstSettle {}
    foreach state $states {
        set record [readRecord [file join $directory startup_$state.dat]]
        checkRamp $state $record $parameters
        progress [format "%s state, %d rows, supply reaches %.4g V" $state \
            [llength [dict get $record time]] [dict get $parameters vdd]]
        foreach current $currents {
            set static [dict get $parameters static_${current}_$state]
            lassign [settling [dict get $record time] [dict get $record $current] $static $tramp $windowStart] error settle
            progress [format "%s current, %s state: %.4g%% off its static %.4g mA after %.4g us, within 1%% %.4g ns after the ramp" \
                $current $state $error [expr {$static * 1e3}] [expr {$windowStart * 1e6}] [expr {$settle * 1e9}]]
            lappend figures ${current}_${state}_error_pct $error ${current}_${state}_settle_ns [expr {$settle * 1e9}]
            if {$worstError eq "" || $error > $worstError} {
                set worstError $error
            }
            if {$worstSettle eq "" || $settle > $worstSettle} {
                set worstSettle $settle
            }
        }
    }
    lappend figures settle_error_pct $worstError settle_ns [expr {$worstSettle * 1e9}]
    return $figures
}

proc startup::main {arguments} {
    figures::main startup STARTUP startup::measure %.4f $arguments
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    startup::main $::argv
}
