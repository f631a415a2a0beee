# Worst setup and hold slack of the routed lna_trim at one corner

set corner $::env(CORNER)
set libs [dict create \
  slow sg13g2_stdcell_slow_1p08V_125C.lib \
  fast sg13g2_stdcell_fast_1p32V_m40C.lib]

define_corners $corner
read_liberty -corner $corner \
  $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libs $corner]
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# The flow rewrites the SDC at several steps, and once lost the high phase.
# Its clock must still be the one in our SDC, or the SAR's edge is wrong.
set clocks [all_clocks]
if { [llength $clocks] != 1 } {
  puts "expected one clock, found [llength $clocks]"
  exit 1
}
set clock [lindex $clocks 0]
set period_ns [expr {[get_property $clock period]}]
set high_ns [expr {[lindex [$clock waveform] 1] * 1e9}]
if { abs($period_ns - $::env(CLOCK_PERIOD_NS)) > 1e-3
     || abs($high_ns - $::env(CLOCK_HIGH_NS)) > 1e-3 } {
  puts "final clock is $period_ns ns high for $high_ns ns, the SDC asks\
    $::env(CLOCK_PERIOD_NS) ns high for $::env(CLOCK_HIGH_NS) ns"
  exit 1
}

# A design with no timed path reports infinite slack, which must not pass.
foreach {check flag} {setup -max hold -min} {
  set slack [worst_slack -corner $corner $flag]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    puts "no $check path at $corner: $slack"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
}
