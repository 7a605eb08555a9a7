* Wake bench harness: supplies, sequencer in Icarus through d_cosim, enable drivers and pa_top as xdut

.include ../spice/pa_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and threshold
.include supplies.spice
vvdd_drive vdd_drive 0 {vdd_logic}

* RF ports terminated
rsource rf_in 0 50
rload rf_out 0 50

* clock and reset, enable from the deck's enable_source
vclk clk_source 0 pulse(0 {vdd_logic} 0 1n 1n 14.625n 31.25n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd_logic})
rrst rst_source rst_n 1k
renable enable_source enable 1k
cready bias_ready 0 5f

* The input bridge has one threshold, because an unknown state between two
* thresholds makes Icarus see a slow clock edge as two posedges.
aadc [clk rst_n enable bias_ready] [clk_d rst_d enable_d ready_d] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd_logic} in_high={0.5*vdd_logic} rise_delay=50p fall_delay=50p)
aseq [clk_d rst_d enable_d ready_d] [bias_d driver_d power_d timeout_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pa_sequencer.vvp"]
adac [bias_d driver_d power_d timeout_d] [bias_a driver_a power_a timeout_a] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic} t_rise=0.2n t_fall=0.2n)
ctimeout timeout_a 0 5f

* The series sources lift the buffer inputs by vdd_logic until t_release, so the
* initial operating point has every enable on and gives the reference bias. d_cosim
* runs only in the first analysis of a session, so no separate op can be used.
vhold_bias bias_a bias_in pwl(0 {-vdd_logic} {t_release} {-vdd_logic} {t_release+1n} 0)
vhold_driver driver_a driver_in pwl(0 {-vdd_logic} {t_release} {-vdd_logic} {t_release+1n} 0)
vhold_power power_a power_in pwl(0 {-vdd_logic} {t_release} {-vdd_logic} {t_release+1n} 0)

* enable drivers
xbuf_bias bias_in 0 0 vdd_drive vdd_drive bias_out sky130_fd_sc_hd__buf_2
xbuf_driver driver_in 0 0 vdd_drive vdd_drive driver_out sky130_fd_sc_hd__buf_2
xbuf_power power_in 0 0 vdd_drive vdd_drive power_out sky130_fd_sc_hd__buf_2
rwire_bias bias_out en_bias 50
rwire_driver driver_out en_driver 50
rwire_power power_out en_power 50

xdut rf_in rf_out vdd 0 vdd_logic iref vthreshold en_bias en_driver en_power bias_ready pa_top
