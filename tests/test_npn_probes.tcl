# npn13G2 probe generator tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set testDir [file dirname [file normalize [info script]]]
set root [file dirname $testDir]
set cases [file join $testDir cases]
source [file join $root scripts npn_probes.tcl]

set tempRoot [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set workDir [file join $tempRoot probes_test_[pid]]
file mkdir $workDir

proc readLines {path} {
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    return $lines
}

# Generate from case files and return the lines without the header comments
proc generateCase {blocks fixture} {
    set save [file join $::workDir save.inc]
    set max [file join $::workDir max.inc]
    probes::generate [list [file join $::cases $blocks]] [file join $::cases $fixture] $save $max
    return [list [lsearch -all -inline -not -glob [readLines $save] {\**}] \
        [lsearch -all -inline -not -glob [readLines $max] {\**}]]
}

test probes-1 {every npn found through two levels, collector first} -body {
    lassign [generateCase probes_blocks.sp probes_fixture.sp] save max
    lsearch -all -inline -glob $max {let *}
} -result [list \
    {let vce_peak = vecmax(v(in) - v(xdut.xleft.e1))} \
    {let vce_peak = vecmax(v(xdut.mid) - 0)} \
    {let vce_peak = vecmax(v(xdut.mid) - v(xdut.xright.e1))} \
    {let vce_peak = vecmax(v(out) - 0)}]

test probes-2 {each device named once in vce.dat} -body {
    lassign [generateCase probes_blocks.sp probes_fixture.sp] save max
    lsearch -all -inline -glob $max {echo *>> vce.dat}
} -result [list \
    {echo "xdut.xleft.xq1 $&vce_peak" >> vce.dat} \
    {echo "xdut.xleft.xq2 $&vce_peak" >> vce.dat} \
    {echo "xdut.xright.xq1 $&vce_peak" >> vce.dat} \
    {echo "xdut.xright.xq2 $&vce_peak" >> vce.dat}]

test probes-3 {each probed node saved once, ground not saved} -body {
    lassign [generateCase probes_blocks.sp probes_fixture.sp] save max
    lsearch -all -inline -glob $save {save *}
} -result {{save v(in)} {save v(xdut.xleft.e1)} {save v(xdut.mid)} {save v(xdut.xright.e1)} {save v(out)}}

test probes-4 {an instance short of a node fails} -body {
    list [catch {generateCase probes_short_instance.sp probes_fixture.sp} message] $message
} -result {1 {xdut.xleft gives 2 nodes to leaf, which has 3}}

test probes-5 {a fixture without the top instance fails} -body {
    list [catch {generateCase probes_blocks.sp probes_blocks.sp} message] $message
} -result [list 1 "[file join $cases probes_blocks.sp] has no instance xdut"]

test probes-6 {a missing block file fails} -body {
    catch {generateCase probes_missing.sp probes_fixture.sp}
} -result 1

test probes-7 {committed probe files match the driver's netlists} -body {
    puts "  generating from ip/*.sp"
    set save [file join $workDir driver_save.inc]
    set max [file join $workDir driver_max.inc]
    set previous [pwd]
    cd $root
    set count [probes::generate [lsort [glob ip/*.sp]] benches/fixture.sp $save $max]
    cd $previous
    puts "  $count npn13G2 devices"
    list [expr {[readLines $save] eq [readLines [file join $root benches npn_save.inc]]}] \
        [expr {[readLines $max] eq [readLines [file join $root benches npn_vce.inc]]}]
} -result {1 1}

file delete -force $workDir
cleanupTests
