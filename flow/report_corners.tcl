# Routed block timing at both corners

foreach name {RESULTS TT_LIB SS_LIB} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts "report_corners: $name is not set"
    exit 1
  }
}
foreach file [list $::env(TT_LIB) $::env(SS_LIB) $::env(RESULTS)/6_final.odb \
                $::env(RESULTS)/6_final.sdc $::env(RESULTS)/6_final.spef] {
  if { ![file readable $file] } {
    puts "report_corners: $file is missing"
    exit 1
  }
}

# read the routed block with its extracted parasitics
define_corners tt ss
read_liberty -corner tt $::env(TT_LIB)
read_liberty -corner ss $::env(SS_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef -corner tt $::env(RESULTS)/6_final.spef
read_spef -corner ss $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# worst slack of each check at each corner
foreach clock [all_clocks] {
  puts [format "clock %s: period %.3f ns" [get_name $clock] [get_property $clock period]]
}
puts [format "%-8s %12s %12s %12s %12s" corner "setup WNS" "setup TNS" "hold WNS" "hold TNS"]
foreach corner {tt ss} {
  puts [format "%-8s %12.3f %12.3f %12.3f %12.3f" $corner \
    [worst_slack -corner $corner -max] [total_negative_slack -corner $corner -max] \
    [worst_slack -corner $corner -min] [total_negative_slack -corner $corner -min]]
}

# worst paths
foreach corner {tt ss} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
  report_checks -corner $corner -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
}

# every clock-to-output arc of one register
# Q_N drives no load, so its paths are unconstrained and end at the pin.
set register {bits[7].u_reg}
foreach pin {CLK Q Q_N} {
  if { [llength [get_pins -quiet $register/$pin]] != 1 } {
    puts "report_corners: $register/$pin is not in the block"
    exit 1
  }
}
foreach corner {tt ss} {
  foreach pin {Q Q_N} {
    foreach edge {rise fall} {
      puts "report_corners: $corner $register/CLK to $pin $edge"
      report_checks -corner $corner -path_delay max -unconstrained -from [get_pins $register/CLK] \
        -${edge}_through [get_pins $register/$pin] -format full_clock_expanded -fields {slew cap} -digits 4
    }
  }
}
