# DAC linearity from a MOD or BIAS DAC sweep

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval dnl {}

proc dnl::fail {message} {
    return -code error -errorcode {DNL FAIL} $message
}

# Read the sweep: "mod CODE high|low CURRENT_UA" and "bias CODE CURRENT_UA" lines
proc dnl::readSweep {path} {
    set lines [split [figures::readText $path dnl::fail] \n]

    set mod {}
    set bias {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [lindex $words 0] eq "roamod"} {
            continue
        }
        lassign $words kind code
        if {$kind eq "mod" && [llength $words] == 4 && [lindex $words 2] in {high low}} {
            set key [list $code [lindex $words 2]]
            set value [lindex $words 3]
            set table mod
        } elseif {$kind eq "bias" && [llength $words] == 3} {
            set key $code
            set value [lindex $words 2]
            set table bias
        } else {
            fail "[file tail $path] line $number is not a sweep point: $line"
        }
        if {![string is integer -strict $code] || ![string is double -strict $value]
                || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            fail "[file tail $path] line $number has a garbled number: $line"
        }
        if {[dict exists [set $table] $key]} {
            fail "[file tail $path] line $number repeats a point: $line"
        }
        dict set $table $key $value
    }
    return [list mod $mod bias $bias]
}

# Refuse a sweep whose points fell back to a transient operating point, which is not a DC solution
proc dnl::checkLog {path} {
    set text [figures::readText $path dnl::fail]
    if {[regexp -line {^.*Transient op.*$} $text line]} {
        fail "[file tail $path] shows a transient operating point fallback: [string trim $line]"
    }
}

# Worst absolute DNL in LSB of a list of currents, one a code, and whether every step rises
proc dnl::linearity {name currents} {
    set span [expr {[lindex $currents end] - [lindex $currents 0]}]
    if {!($span > 0)} {
        fail "the $name current does not rise from the first to the last code"
    }
    set lsb [expr {$span / ([llength $currents] - 1)}]
    set worst 0.0
    set rising 1
    for {set k 1} {$k < [llength $currents]} {incr k} {
        set step [expr {[lindex $currents $k] - [lindex $currents $k-1]}]
        set worst [expr {max($worst, abs($step / $lsb - 1))}]
        if {!($step > 0)} {
            set rising 0
        }
    }
    return [list $worst $rising]
}

# DNL and monotonicity of one DAC, "mod" on the modulation current or "bias" on the high-state current
proc dnl::measure {kind directory} {
    set sweep [readSweep [file join $directory dac.dat]]
    checkLog [file join $directory run.log]
    set other [dict get {mod bias bias mod} $kind]
    if {[dict size [dict get $sweep $other]] > 0} {
        fail "the [string toupper $kind] sweep holds [string toupper $other] points"
    }

    # modulation current by MOD code, from the two states
    if {$kind eq "mod"} {
        set currents {}
        for {set code 0} {$code < 32} {incr code} {
            foreach state {high low} {
                if {![dict exists $sweep mod [list $code $state]]} {
                    fail "MOD $code has no $state-state point"
                }
            }
            lappend currents [expr {[dict get $sweep mod [list $code high]] - [dict get $sweep mod [list $code low]]}]
        }
        if {[dict size [dict get $sweep mod]] != 64} {
            fail "the MOD sweep holds codes outside 0 to 31"
        }
        lassign [linearity modulation $currents] worst rising
        return [list dnl_lsb $worst monotonic $rising]
    }

    # high-state current by BIAS code
    set currents {}
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $sweep bias $code]} {
            fail "BIAS $code has no point"
        }
        lappend currents [dict get $sweep bias $code]
    }
    if {[dict size [dict get $sweep bias]] != 16} {
        fail "the BIAS sweep holds codes outside 0 to 15"
    }
    lassign [linearity high-state $currents] worst rising
    return [list dnl_lsb $worst monotonic $rising]
}

proc dnl::main {arguments} {
    lassign $arguments directory kind
    if {[llength $arguments] != 2 || $kind ni {mod bias}} {
        puts stderr "usage: tclsh scripts/dnl.tcl DIR mod|bias"
        exit 2
    }
    puts "dnl: reading the [string toupper $kind] sweep in [file join $directory dac.dat]"
    figures::main dnl DNL [list dnl::measure $kind] %.4f [list $directory]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    dnl::main $::argv
}
