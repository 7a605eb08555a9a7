* pa_top wake-up with the reference current missing, sequencer RTL in Icarus through d_cosim

.include wake_harness.spice

.param vdd=2.5 vdd_logic=1.8
.param t_release=20n t_reset=40n t_enable=200n

* iref is left open

* enable
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd_logic})

.save v(enable) v(vdd_logic) v(en_bias) v(en_driver) v(en_power) v(bias_ready) v(timeout_a)

.control
tran 0.1n 4800n 0 1n

* judged after enable, since the harness holds every enable on at the start
let half = 0.5 * v(vdd_logic)[0]
let t_enable = vecmin(time + 1 - (v(enable) gt half))
let after = time ge t_enable
let en_driver_rose = vecmax((v(en_driver) gt half) * after)
print en_driver_rose

let bias_rise = vecmin(time + 1 - (v(en_bias) gt half) * after)
let timeout_rise = vecmin(time + 1 - (v(timeout_a) gt half) * after)
if (bias_rise lt 1) & (timeout_rise lt 1)
  let timeout_after_bias_ns = (timeout_rise - bias_rise) * 1e9
  print timeout_after_bias_ns
else
  echo "timeout_after_bias_ns = nan"
end
.endc

.end
