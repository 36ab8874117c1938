# Routed sequencer at the one corner whose Liberty is given, 5% derate.
foreach library $::env(STA_LIB) { read_liberty $library }
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_RESULTS)/6_final.spef

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINTS
# -no_input_delay is left out because PD has none, and SA_CLK is a clock's own source
# with no output delay. Every other object that check_setup lists counts.
set lint [file join $::env(STA_OUT) check_setup.txt]
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks > $lint
set handle [open $lint]
set warnings 0
foreach line [split [read $handle] \n] {
  if {[regexp {^\s+(\S.*)$} $line -> object] && $object ne "SA_CLK"} { incr warnings }
}
close $handle

# PATHS
set paths [file join $::env(STA_OUT) paths.txt]
report_checks -path_delay max -group_path_count 5 -digits 4 > $paths
report_checks -path_delay min -group_path_count 5 -digits 4 >> $paths
report_checks -from [get_ports PD] -path_delay max -digits 4 >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]

# STROBE GATE
# OpenSTA infers no clock-gating check on the AND that makes SA_CLK, so its two
# inputs are compared here: strb may change only after CLK has fallen at the gate,
# and must be settled before CLK rises there again. The kit's gated-clock cell ahead
# of it gets its checks from its Liberty.
proc strobe_gate {} {
  set gates {}
  foreach cell [get_fanin -to [get_ports SA_CLK] -flat -only_cells] {
    if {[get_full_name $cell] eq ""} continue
    if {[string match sg13g2_lgcp_* [get_property $cell ref_name]]} continue
    set clock_out 0
    set clocks {}
    set enables {}
    foreach pin [get_pins -of_objects $cell] {
      if {[get_property $pin direction] eq "output"} {
        if {[sta::is_clock $pin]} { set clock_out 1 }
      } elseif {[sta::is_clock $pin]} {
        lappend clocks $pin
      } else {
        lappend enables $pin
      }
    }
    if {$clock_out && [llength $clocks] == 1 && [llength $enables] == 1} {
      lappend gates [list [lindex $clocks 0] [lindex $enables 0]]
    }
  }
  if {[llength $gates] != 1} {
    error "expected one clock gate ahead of SA_CLK, found [llength $gates]"
  }
  return [lindex $gates 0]
}

lassign [strobe_gate] clock_pin enable_pin
set period [get_property [get_clocks CLK] period]
set enable_first [expr {min([get_property $enable_pin arrival_min_rise], [get_property $enable_pin arrival_min_fall])}]
set enable_last [expr {max([get_property $enable_pin arrival_max_rise], [get_property $enable_pin arrival_max_fall])}]
set gate_hold [expr {$enable_first - [get_property $clock_pin arrival_max_fall]}]
set gate_setup [expr {$period + [get_property $clock_pin arrival_min_rise] - $enable_last}]

# REGISTERED OUTPUTS
# A select decoded from several flops can glitch while they change, and a gate-level run
# with path delays filters such pulses, so the netlist is read instead: each select,
# enable and mode output must start at one flop and pass buffers and inverters only.
# SA_CLK is the one gated output.
proc unregistered_outputs {} {
  set count 0
  foreach port [get_ports {WL[*] COL[*] EN HDR_N ML MH}] {
    set starts [get_fanin -to $port -flat -startpoints_only]
    set flops 0
    set others 0
    foreach cell [get_fanin -to $port -flat -only_cells] {
      if {[get_full_name $cell] eq ""} continue
      set master [get_property $cell liberty_cell]
      if {[get_property $master is_buffer] || [get_property $master is_inverter]} continue
      if {[llength [get_pins -of_objects $cell -filter "is_register_clock"]]} {
        incr flops
      } else {
        incr others
      }
    }
    if {[llength $starts] != 1 || $flops != 1 || $others != 0} { incr count }
  }
  return $count
}
set unregistered [unregistered_outputs]

# SETTLE WINDOW
# The read path settles from the last address change to the strobe: the latest WL or COL
# after the falling edge against the earliest SA_CLK after the rising edge, at the ports'
# drivers (output buffers).
proc port_driver {name} {
  return [get_pins -of_objects [get_nets $name] -filter "direction == output"]
}
set fall_edge [expr {$period / 2.0}]
set address_delay 0.0
foreach port [get_ports {WL[*] COL[*]}] {
  set pin [port_driver [get_full_name $port]]
  foreach edge {arrival_max_rise arrival_max_fall} {
    set address_delay [expr {max($address_delay, [get_property $pin $edge] - $fall_edge)}]
  }
}
set strobe_delay [get_property [port_driver SA_CLK] arrival_min_rise]

# AREA
set core [ord::get_db_core]
set die [[ord::get_db_block] getDieArea]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]

# POWER FROM A DUMP
# OpenSTA carries the clock's activity through a gated-clock cell whatever its enable, so
# power comes from a dump of the netlist's own pins instead (STA_VCD, written by flow.py):
# STA_DUMP names it, "idle" after a load with the gates closed, "load" over one load.
# A global activity would override the dump, so none is set.
set dump_figures {}
if {[info exists ::env(STA_VCD)] && $::env(STA_VCD) ne ""} {
  set dump $::env(STA_DUMP)
  read_vcd -scope $::env(STA_VCD_SCOPE) $::env(STA_VCD)
  set annotation [file join $::env(STA_OUT) ${dump}_annotation.txt]
  report_activity_annotation -report_unannotated > $annotation
  set handle [open $annotation]
  set text [read $handle]
  close $handle
  if {![regexp -line {^vcd\s+(\d+)$} $text -> annotated] ||
      ![regexp -line {^unannotated\s+(\d+)$} $text -> unannotated]} {
    error "no pin counts in $annotation"
  }
  report_power -digits 4 > [file join $::env(STA_OUT) ${dump}_power.txt]
  set dump_power [lindex [sta::design_power [sta::cmd_scene]] 3]
  lappend dump_figures "${dump}_power_w [format %.4e $dump_power]" \
    "${dump}_annotated_pins $annotated" "${dump}_unannotated_pins $unannotated"
}

# FIGURES
puts "sta setup_slack_ns [format %.4f [sta::time_sta_ui $setup]]"
puts "sta hold_slack_ns [format %.4f [sta::time_sta_ui $hold]]"
puts "sta gate_setup_ns [format %.4f $gate_setup]"
puts "sta gate_hold_ns [format %.4f $gate_hold]"
puts "sta constraint_warnings $warnings"
puts "sta electrical_violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
puts "sta cell_area_um2 [format %.1f [expr {[rsz::design_area] * 1e12}]]"
puts "sta core_area_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]"
puts "sta die_area_um2 [format %.1f [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]"
puts "sta unregistered_outputs $unregistered"
puts "sta address_delay_ns [format %.4f $address_delay]"
puts "sta strobe_delay_ns [format %.4f $strobe_delay]"
foreach figure $dump_figures { puts "sta $figure" }
