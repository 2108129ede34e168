# Slack and clock-to-output of the routed controller, read from the flow's final database
set results $::env(RESULTS_DIR)
set platform_lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast typ
read_liberty -corner slow $platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $platform_lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set summary [open $::env(REPORT_FILE) w]

# worst slack at each library corner, derated
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts $summary "$corner setup_slack_ns [format %.4f [expr {[sta::worst_slack_scene $scene max] * 1e9}]]"
  puts $summary "$corner hold_slack_ns [format %.4f [expr {[sta::worst_slack_scene $scene min] * 1e9}]]"
  report_checks -scenes $scene -path_delay max -format full_clock -digits 4 \
    > $::env(REPORT_DIR)/setup_$corner.rpt
  report_checks -scenes $scene -path_delay min -format full_clock -digits 4 \
    > $::env(REPORT_DIR)/hold_$corner.rpt
}

# Clock-to-output without the derate: arrival at each output after the clock edge that
# launches it, the clock tree included. A hold path may start one period later, so the
# arrival is taken modulo the period.
unset_timing_derate
foreach corner {typ slow fast} {
  set scene [sta::find_scene $corner]
  foreach port [get_ports {samp split amp cmp_en up[*] dn[*] code[*] valid}] {
    set name [get_full_name $port]
    foreach edge {rise fall} offset {0.0 6.25} {
      foreach delay {max min} {
        set paths [find_timing_paths -${edge}_from [get_clocks clk] -to $port -scenes $scene \
                     -path_delay $delay]
        foreach path $paths {
          set arrival [expr {fmod([$path data_arrival_time] * 1e9 - $offset, 12.5)}]
          puts $summary "$corner clock_to_output $name $edge $delay [format %.4f $arrival]"
        }
      }
    }
  }
}
close $summary
