# one corner a session, so no clock latency mixes corners
foreach liberty $::env(CORNER_LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(FINAL_NETLIST)
link_design pz_encoder
read_sdc $::env(FINAL_SDC)
read_spef $::env(FINAL_SPEF)

if {![check_setup -verbose]} {
  error "constraints leave paths untimed"
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "slack setup [format %.4f [worst_slack -max]]"
puts "slack hold [format %.4f [worst_slack -min]]"
