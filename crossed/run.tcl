#!/usr/bin/env tclsh
# Crossed corner runs

set out [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/crossed/run"}]
set only [lrange $argv 1 end]

set crossings {slow_cold_high fast_hot_low fast_cold_low slow_fast_rc_hot_low fast_slow_rc_cold_low
    slow_mos_fast_hbt_cold_low fast_mos_slow_hbt_hot_high sf_cold_low fs_cold_low}
set all [join $crossings ,]

# Run the eye at the two crossings that the short benches show as worst, and the trim at one
set eyeCorners "fast_slow_rc_cold_low,slow_fast_rc_hot_low"
set trimCorner "slow_fast_rc_hot_low"

set steps [list \
    roamod [list crossed/roamod.toml stability dc mod_dac bias_dac ac s11 --corner $all -j 2] \
    output_stage [list crossed/output_stage.toml output_stage --corner $all -j 2] \
    tail_dac [list crossed/tail_dac.toml tail --corner $all -j 2] \
    eye [list crossed/roamod.toml eye --corner $eyeCorners --samples 0 -j 2] \
    trim [list crossed/roamod.toml trim --corner $trimCorner --samples 0]]

file mkdir $out
set failed {}

# record the tree that the runs read
set tree [open [file join $out tree.txt] w]
puts $tree "started [clock format [clock seconds] -format {%Y-%m-%d %T} -gmt 1] UTC"
puts $tree "commit [exec git rev-parse HEAD]"
puts $tree "changed files:\n[exec git status --short --untracked-files=no]"
close $tree

# run each step, keeping its log, and go on after a miss
foreach {step arguments} $steps {
    if {[llength $only] > 0 && $step ni $only} {
        continue
    }
    puts "crossed: $step starts at [clock format [clock seconds] -format %T]"
    set log [file join $out $step.log]
    set status [catch {exec signoff sim {*}$arguments --out [file join $out $step] >& $log} message]
    set verdict [expr {$status == 0 ? "clean" : "with a missed row or a failed run"}]
    if {$status != 0} {
        lappend failed $step
    }
    puts "crossed: $step ended $verdict (log $log)"
}

# record the tree again, since files that change during the run void its figures
set tree [open [file join $out tree.txt] a]
puts $tree "ended [clock format [clock seconds] -format {%Y-%m-%d %T} -gmt 1] UTC"
puts $tree "commit [exec git rev-parse HEAD]"
puts $tree "changed files:\n[exec git status --short --untracked-files=no]"
close $tree

# report the steps that did not end clean
if {[llength $failed] > 0} {
    puts "crossed: steps with a missed row or a failure: $failed"
    exit 1
}
puts "crossed: every step ended clean"
