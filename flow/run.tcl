# wicfilt_cal through the stock OpenROAD flow, then the routed block's slack and violations
set script [file normalize [info script]]
set root [file dirname [file dirname $script]]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

# Timing of one Liberty corner (run inside openroad by the driver below)
if {[llength [info commands read_db]]} {
  set results $::env(FLOW_RESULTS)
  read_liberty $::env(FLOW_LIB)
  read_db $results/6_final.odb
  read_spef $results/6_final.spef
  read_sdc $root/flow/wicfilt_cal.sdc
  set_propagated_clock [all_clocks]

  report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout}
  report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout}
  check_setup -verbose

  puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
  puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
  puts "antenna_violations = [check_antennas]"
  exit 0
}

# Driver (tclsh)
foreach name {FLOW_HOME} {
  if {![info exists env($name)]} { fail "$name is not set" }
}
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set out [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "$root/build/flow"}]
set work $out/orfs
file delete -force $work
file mkdir $work

# Two threads are plenty for a block of 200 cells, and a fixed count keeps the result the same on
# every machine.
set cores [expr {min(2, [exec nproc])}]
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
  WORK_HOME=$work NUM_CORES=$cores]

# run the flow
if {[catch {exec {*}$make >& $out/flow.log} message]} {
  fail "the OpenROAD flow stopped ($message), see $out/flow.log"
}
set results $work/results/sky130hd/wicfilt_cal/base
set logs $work/logs/sky130hd/wicfilt_cal/base
foreach file [list $results/6_final.odb $results/6_final.spef $logs/5_2_route.log] {
  if {![file exists $file]} { fail "the flow wrote no $file" }
}

# router violations, from the last iteration of the final detailed route
set handle [open $logs/5_2_route.log]
set counts [regexp -all -inline {Number of violations = (\d+)} [read $handle]]
close $handle
if {![llength $counts]} { fail "no violation count in $logs/5_2_route.log" }
set router [lindex $counts end]

# timing, one view loaded at a time
foreach corner {slow fast fast_hot} {
  set key [string toupper $corner]_LIB_FILES
  if {![regexp "$key: (\\S+)" [exec {*}$make print-$key] -> lib] || ![file exists $lib]} {
    fail "no Liberty file for the $corner corner"
  }
  set env(FLOW_LIB) $lib
  set env(FLOW_RESULTS) $results
  if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $out/sta_$corner.log} message]} {
    fail "OpenSTA at the $corner corner stopped ($message), see $out/sta_$corner.log"
  }
  set handle [open $out/sta_$corner.log]
  set report [read $handle]
  close $handle
  foreach kind {setup hold} {
    if {![regexp -line "^${kind}_slack_ns = (\\S+)$" $report -> slack] || ![string is double -strict $slack]
        || abs($slack) > 1e6} {
      fail "no $kind slack at the $corner corner in $out/sta_$corner.log"
    }
    set figure(${kind}_$corner) $slack
  }
  if {![regexp -line {^antenna_violations = (\d+)$} $report -> antenna($corner)]} {
    fail "no antenna count in $out/sta_$corner.log"
  }
}

# An antenna violation counts as a violation of the routed block.
puts "router_violations = $router"
puts "antenna_violations = $antenna(slow)"
puts "route_violations = [expr {$router + $antenna(slow)}]"

# the fast rows take the worse of the two fast views
foreach kind {setup hold} {
  set figure(${kind}_fast_cold) $figure(${kind}_fast)
  set figure(${kind}_fast) [expr {min($figure(${kind}_fast_cold), $figure(${kind}_fast_hot))}]
}
foreach corner {slow fast fast_cold fast_hot} {
  puts "setup_slack_${corner}_ns = $figure(setup_$corner)"
  puts "hold_slack_${corner}_ns = $figure(hold_$corner)"
}
