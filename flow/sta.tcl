# Timing and antennas of the routed gl_seq at one corner, in an openroad session of its own:
# the final database, that corner's Liberty, parasitics extracted with the kit's OpenRCX rules
# for that corner (max RC at slow, min RC at fast), the committed SDC with its 5% derate, and
# propagated clocks. flow/run.sh sets the environment and reads the lines that start "gl_seq:".
#   GL_ODB  6_final.odb    GL_LIB  Liberty    GL_RCX  OpenRCX rules
#   GL_SDC  flow/gl_seq.sdc    GL_SPEF  where to write the extracted parasitics
foreach name {GL_ODB GL_LIB GL_RCX GL_SDC GL_SPEF} {
  if { ![info exists ::env($name)] } { error "flow/sta.tcl: $name is not set" }
}

read_liberty $::env(GL_LIB)
read_db $::env(GL_ODB)
read_sdc $::env(GL_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(GL_RCX)
write_spef $::env(GL_SPEF)
read_spef $::env(GL_SPEF)
# Only outputs that drive nothing may stay unannotated (the tie cell's unused LO, CTS's dummy load).
report_parasitic_annotation -report_unannotated

# Unclocked registers, unconstrained endpoints, outputs with no delay, loops: each is a fault of
# the design or the SDC, and stops the run. PD and POR have no input delay on purpose: every path
# from them is false (flow/gl_seq.sdc), so missing input delays are listed but not judged.
check_setup -verbose
if { ![check_setup -verbose -no_clock -unconstrained_endpoints -no_output_delay -multiple_clock \
        -loops -generated_clocks] } {
  error "flow/sta.tcl: check_setup found the faults listed above"
}

report_checks -path_delay max -fields {slew cap input_pins} -format full_clock_expanded -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -format full_clock_expanded -digits 3

# Slack read off a Liberty table beyond its slew or load limits means little: those stop the run too.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                        + [sta::max_fanout_violation_count]}]
if { $electrical != 0 } {
  error "flow/sta.tcl: $electrical slew, capacitance or fanout violations, listed above"
}

puts "gl_seq: setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "gl_seq: hold [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "gl_seq: antennas [check_antennas]"
