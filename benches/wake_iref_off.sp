* pa_top wake-up with the reference current missing, sequencer RTL in Icarus through d_cosim

.include ../spice/pa_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=2.5 vdd_logic=1.8
.param t_reset=40n t_enable=200n

* supplies and threshold; iref is left open
vvdd vdd 0 {vdd}
vvdd_logic vdd_logic 0 {vdd_logic}
vvdd_drive vdd_drive 0 {vdd_logic}
vthreshold threshold_source 0 0.45
rthreshold threshold_source vthreshold 10k

* RF ports terminated
rsource rf_in 0 50
rload rf_out 0 50

* clock, reset and enable
vclk clk_source 0 pulse(0 {vdd_logic} 0 1n 1n 14.625n 31.25n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd_logic})
rrst rst_source rst_n 1k
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd_logic})
renable enable_source enable 1k
cready bias_ready 0 5f

* The input bridge has one threshold, because an unknown state between two
* thresholds makes Icarus see a slow clock edge as two posedges.
aadc [clk rst_n enable bias_ready] [clk_d rst_d enable_d ready_d] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd_logic} in_high={0.5*vdd_logic} rise_delay=50p fall_delay=50p)
aseq [clk_d rst_d enable_d ready_d] [bias_d driver_d power_d timeout_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pa_sequencer.vvp"]
adac [bias_d driver_d power_d timeout_d] [bias_in driver_in power_in timeout_a] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic} t_rise=0.2n t_fall=0.2n)
ctimeout timeout_a 0 5f

* enable drivers
xbuf_bias bias_in 0 0 vdd_drive vdd_drive bias_out sky130_fd_sc_hd__buf_2
xbuf_driver driver_in 0 0 vdd_drive vdd_drive driver_out sky130_fd_sc_hd__buf_2
xbuf_power power_in 0 0 vdd_drive vdd_drive power_out sky130_fd_sc_hd__buf_2
rwire_bias bias_out en_bias 50
rwire_driver driver_out en_driver 50
rwire_power power_out en_power 50

xdut rf_in rf_out vdd 0 vdd_logic iref vthreshold en_bias en_driver en_power bias_ready pa_top

.save v(vdd_logic) v(en_bias) v(en_driver) v(en_power) v(bias_ready) v(timeout_a)

.control
tran 0.1n 4800n 0 1n

let half = 0.5 * v(vdd_logic)[0]
let en_driver_rose = vecmax(v(en_driver) gt half)
print en_driver_rose

let bias_rise = vecmin(time + 1 - (v(en_bias) gt half))
let timeout_rise = vecmin(time + 1 - (v(timeout_a) gt half))
if (bias_rise lt 1) & (timeout_rise lt 1)
  let timeout_after_bias_ns = (timeout_rise - bias_rise) * 1e9
  print timeout_after_bias_ns
else
  echo "timeout_after_bias_ns = nan"
end
.endc

.end
