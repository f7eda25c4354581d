# Domino carry block timing

set corner $::env(CORNER)
foreach lib [glob lib/$corner/obk_*.lib] {
  read_liberty $lib
}
read_verilog $::env(NETLIST)
link_design obk_carry4
read_sdc block/obk_carry4.sdc
if {$::env(SPEF) ne ""} {
  read_spef $::env(SPEF)
}

# report the worst path and the slack of every output
puts "== corner $corner"
report_checks -path_delay max -fields {slew cap input_pins} -digits 3 -group_path_count 1
report_checks -path_delay max -from [get_ports CLK] -digits 3
report_checks -path_delay max -format end -endpoint_path_count 1 -group_path_count 20 -digits 3
report_wns -digits 3
report_tns -digits 3
