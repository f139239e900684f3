# one corner alone: the routed design, its extracted parasitics and one Liberty file
read_db $::env(CTRL_ODB)
read_liberty $::env(CTRL_LIB)
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
read_spef $::env(CTRL_SPEF)

# supply pins left open, and the RTL's kept cells
set open_supplies 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if {($type == "POWER" || $type == "GROUND") && [$iterm getNet] == "NULL"} {
      puts "open supply: [$inst getName]/[[$iterm getMTerm] getName]"
      incr open_supplies
    }
  }
}
puts "open supply pins $open_supplies"
foreach {name master} {awake_q nor2_1 awake_qn nor2_1 idle_isolation lpflow_inputiso1p_1
                       gclk_driver clkbuf_4 clamp_driver inv_2 iso_driver inv_2 prst_driver inv_2} {
  set inst [[ord::get_db_block] findInst $name]
  if {$inst == "NULL" || [[$inst getMaster] getName] != "sky130_fd_sc_hd__$master"} {
    puts "kept cell $name is missing or changed"
  }
}

report_clock_properties
check_setup -verbose -unconstrained_endpoints -generated_clocks -loops
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
