# dac_logic routed timing at one corner
set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)

# Load the routed block
read_liberty $::env(STA_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $results/6_final.spef

# Report the paths
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
check_setup -verbose

# Count ports left without a bound
proc bounded {slack} {
  expr {[string is double -strict $slack] && abs($slack) < 1e3}
}
set unconstrained 0
foreach port [get_ports {da[*] db[*] a[*] b[*]}] {
  foreach check {slack_max slack_min} {
    if {![bounded [get_property $port $check]]} {
      puts "unconstrained: [get_full_name $port] $check"
      incr unconstrained
    }
  }
}
if {![bounded [get_property [get_ports rst_n] slack_max]]} {
  puts "unconstrained: rst_n slack_max"
  incr unconstrained
}

# Write the figures
set report [open $::env(STA_REPORT) w]
puts $report "corner = $corner"
puts $report "unconstrained_ports = $unconstrained"
puts $report "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts $report "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
close $report
