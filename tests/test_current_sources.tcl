# Current-source probe generator tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set testDir [file dirname [file normalize [info script]]]
set root [file dirname $testDir]
set cases [file join $testDir cases]
source [file join $root scripts current_sources.tcl]

set tempRoot [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set workDir [file join $tempRoot sources_test_[pid]]
file mkdir $workDir

proc readLines {path} {
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    return $lines
}

# Generate from case files and return the lines without the header comments
proc generateCase {blocks {fixture probes_fixture.sp}} {
    set save [file join $::workDir save.inc]
    set read [file join $::workDir read.inc]
    sources::generate [list [file join $::cases $blocks]] [file join $::cases $fixture] $save $read
    return [list [lsearch -all -inline -not -glob [readLines $save] {\**}] \
        [lsearch -all -inline -not -glob [readLines $read] {\**}]]
}

test sources-1 {only the degenerated sources to ground, through two levels} -body {
    lmap source [sources::find [list [file join $cases sources_blocks.sp]] [file join $cases probes_fixture.sp]] {
        join $source " "
    }
} -result [list \
    {xdut.xleft.xsink xdut.mid xdut.xleft.sinkemitter} \
    {xdut.xright.xsink out xdut.xright.sinkemitter} \
    {xdut.xtop out xdut.topemitter}]

test sources-2 {each source read once, collector first, and counted} -body {
    lassign [generateCase sources_blocks.sp] save read
    concat [lsearch -all -inline -glob $read {let vce = *}] [lsearch -all -inline -glob $read {let sources_expected*}]
} -result [list \
    {let vce = v(xdut.mid) - v(xdut.xleft.sinkemitter) + unread} \
    {let vce = v(out) - v(xdut.xright.sinkemitter) + unread} \
    {let vce = v(out) - v(xdut.topemitter) + unread} \
    {let sources_expected = 3}]

test sources-3 {the worst device named by its instance path} -body {
    lassign [generateCase sources_blocks.sp] save read
    lsearch -all -inline -glob $read {*set worst_device*}
} -result [list {  set worst_device = xdut.xleft.xsink} {  set worst_device = xdut.xright.xsink} \
    {  set worst_device = xdut.xtop}]

test sources-4 {each probed node saved once} -body {
    lassign [generateCase sources_blocks.sp] save read
    lsearch -all -inline -glob $save {save *}
} -result {{save v(xdut.mid)} {save v(xdut.xleft.sinkemitter)} {save v(out)} {save v(xdut.xright.sinkemitter)} {save v(xdut.topemitter)}}

test sources-5 {a netlist with no current source fails} -body {
    list [catch {generateCase sources_none.sp} message] $message
} -result {1 {no current-setting npn13G2 found under top}}

test sources-6 {a subcircuit without its end fails} -body {
    list [catch {generateCase sources_no_ends.sp} message] $message
} -result [list 1 "subcircuit top in [file join $cases sources_no_ends.sp] has no .ends"]

test sources-7 {an emitter resistor short of a node fails} -body {
    list [catch {generateCase sources_short_resistor.sp} message] $message
} -result {1 {xdut.xsinkr has 2 nodes, an rppd has 3}}

test sources-8 {a missing block file fails} -body {
    catch {generateCase sources_missing.sp}
} -result 1

test sources-9 {the driver's current sources, without its diodes, followers and switches} -body {
    puts "  finding in ip/*.sp"
    set previous [pwd]
    cd $root
    set devices [lmap source [sources::find [lsort [glob ip/*.sp]] benches/fixture.sp] {lindex $source 0}]
    cd $previous
    puts "  [llength $devices] current-setting npn13G2"
    list [llength $devices] \
        [lmap device {xdut.xbias.xreference xdut.xpreamp.xtail10 xdut.xbuffer.xsinkn4 xdut.xanodereplica.xadd9
            xdut.xtail.xunit45 xdut.xtail.xbit0unit1 xdut.xbias.xtermsink xdut.xbias.xwidlar
            xdut.xbias.xemitterreplicasink10} {expr {$device in $devices}}] \
        [lmap device {xdut.xbias.xfollowersink1 xdut.xanodereplica.xsense xdut.xbuffer.xfollowp1 xdut.xbias.xfollower
            xdut.xoutput.xswitcha xdut.xoutput.xcascodea xdut.xdummy.xdiode1 xdut.xbias.xrailfollower} {
            expr {$device in $devices}}]
} -result {125 {1 1 1 1 1 1 1 1 1} {0 0 0 0 0 0 0 0}}

test sources-10 {committed probe files match the driver's netlists} -body {
    puts "  generating from ip/*.sp"
    set save [file join $workDir driver_save.inc]
    set read [file join $workDir driver_read.inc]
    set previous [pwd]
    cd $root
    sources::generate [lsort [glob ip/*.sp]] benches/fixture.sp $save $read
    cd $previous
    list [expr {[readLines $save] eq [readLines [file join $root benches current_sources_save.inc]]}] \
        [expr {[readLines $read] eq [readLines [file join $root benches current_sources_vce.inc]]}]
} -result {1 1}

# Run the generated blocks in ngspice on the pair and return its figures
# The collectors step through four places and place 2 is not read, so the least V_CE there is no answer.
proc runPair {pair first second} {
    set save [file join $::workDir pair_save.inc]
    set read [file join $::workDir pair_read.inc]
    sources::generate [list [file join $::cases sources_pair.sp]] [file join $::cases sources_pair_fixture.sp] \
        $save $read
    set deck [file join $::workDir pair.sp]
    set channel [open $deck w]
    puts $channel "current source read block case"
    puts $channel ".include [file join $::cases sources_standins.sp]"
    puts $channel ".include [file join $::cases $pair]"
    puts $channel "xdut 0 a b pair"
    puts $channel "vstep step 0 0"
    puts $channel "bfirst a 0 v=pwl(v(step), $first)"
    puts $channel "bsecond b 0 v=pwl(v(step), $second)"
    puts $channel ".include $save"
    puts $channel ".control\ndc vstep 0 3 1\nlet tail_vce_min_v = 10\nlet unread = 0*v(a)\nlet unread\[2\] = 10\n.endc"
    puts $channel ".include $read"
    puts $channel ".control\necho \"read \$&sources_read of \$&sources_expected\"\necho \"least \$&tail_vce_min_v at \$worst_device\"\n.endc"
    puts $channel ".end"
    close $channel
    set previous [pwd]
    cd $::workDir
    catch {exec ngspice -b $deck 2>@1} output
    cd $previous
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(read \S+ of \S+|least \S+ at \S+)$} $line]} {
            lappend figures $line
        }
    }
    return $figures
}

test sources-11 {ngspice names the least V_CE at the places read} -body {
    puts "  running ngspice on the pair"
    runPair sources_pair.sp {0,2.0, 1,1.0, 2,0.6, 3,1.6} {0,1.8, 1,1.4, 2,1.2, 3,0.8}
} -result {{read 2 of 2} {least 0.4 at xdut.xtwo}}

test sources-12 {the other device named when the order is swapped} -body {
    puts "  running ngspice on the swapped pair"
    runPair sources_pair.sp {0,1.8, 1,1.4, 2,1.2, 3,0.8} {0,2.0, 1,1.0, 2,0.6, 3,1.6}
} -result {{read 2 of 2} {least 0.4 at xdut.xone}}

test sources-13 {a probe of a node missing from the run is counted short} -body {
    puts "  running ngspice on the renamed pair"
    lindex [runPair sources_pair_renamed.sp {0,1.8, 1,1.4, 2,1.2, 3,0.8} {0,2.0, 1,1.0, 2,0.6, 3,1.6}] 0
} -result {read 1 of 2}

file delete -force $workDir
cleanupTests
