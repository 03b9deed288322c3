set results $::env(FLOW_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# switching record of the demodulator testbench's sine
read_vcd -scope adsm_demod_tb/dut $::env(ACTIVITY_VCD)
report_activity_annotation

foreach corner {slow fast} {
  puts [format "activity_power_${corner}_uw = %.3f" [expr 1e6 * [lindex [sta::design_power [sta::find_scene $corner]] 3]]]
}
