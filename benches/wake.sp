* pa_top wake-up from power-down, sequencer RTL in Icarus through d_cosim

.include wake_harness.spice

.param vdd=2.5 vdd_logic=1.8
.param t_release=20n t_reset=40n t_enable=500n

* reference current
.include reference.spice

* enable
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd_logic})

.save v(enable) v(vdd_logic) v(en_bias) v(en_driver) v(en_power) v(bias_ready) v(timeout_a)
.save v(xdut.xcore.vbias_power) v(xdut.xcore.stage_in_p) v(xdut.xcore.stage_in_n)

.control
tran 0.1n 2000n 0 0.5n

let half = 0.5 * v(vdd_logic)[0]
let t_enable = vecmin(time + 1 - (v(enable) gt half))
let gate = (v(xdut.xcore.stage_in_p) + v(xdut.xcore.stage_in_n)) / 2
let vbias = v(xdut.xcore.vbias_power)
let gate_final = gate[0]
let vbias_final = vbias[0]
let after = time ge t_enable
let last = length(time) - 1

* band and crossing times after enable
let gate_out = abs(gate - gate_final) gt 0.05 * gate_final
let vbias_out = abs(vbias - vbias_final) gt 0.05 * vbias_final
let gate_last_out = vecmax(time * gate_out * after)
let gate_settled = vecmin(time + 1 - (time gt gate_last_out))
let gate_first_in = vecmin(time + 1 - (1 - gate_out) * after)
let vbias_first_in = vecmin(time + 1 - (1 - vbias_out) * after)
let ready_first = vecmin(time + 1 - (v(bias_ready) gt half) * after)
let power_rose = vecmax((v(en_power) gt half) * after)
let timed_out = vecmax((v(timeout_a) gt half) * after)
let unsettled = gate_out[last]

* bias_ready falls while en_bias is high
let ready_high = v(bias_ready) gt half
let bias_high = v(en_bias) gt half
let fell = ready_high[0,last-1] * (1 - ready_high[1,last]) * bias_high[1,last] * after[1,last]
let ready_falls = mean(fell) * length(fell)
print ready_falls

* lowest vbias_power once the power-stage switch has closed
let power_on = (v(en_power) gt half) * after
if vecmax(power_on) gt 0
  let vbias_dip_v = vecmin(vbias + 10 * (1 - power_on))
  print vbias_dip_v
else
  echo "vbias_dip_v = nan"
end

let timeout = timed_out
print timeout
if ready_first lt 1
  let bias_ready_ns = (ready_first - t_enable) * 1e9
  print bias_ready_ns
else
  echo "bias_ready_ns = nan"
end
if vbias_first_in lt 1
  let vbias_band_ns = (vbias_first_in - t_enable) * 1e9
  print vbias_band_ns
else
  echo "vbias_band_ns = nan"
end
if gate_first_in lt 1
  let gate_band_ns = (gate_first_in - t_enable) * 1e9
  print gate_band_ns
else
  echo "gate_band_ns = nan"
end
* waveform for the datasheet, in the run's folder
set wr_singlescale
set wr_vecnames
wrdata wake_waveform.txt v(enable) v(en_bias) v(en_driver) v(en_power) v(bias_ready) vbias gate

let failed = (power_rose eq 0) + timed_out + unsettled
if failed gt 0
  echo "wake_ns = nan"
else
  let wake_ns = (gate_settled - t_enable) * 1e9
  print wake_ns
end
.endc

.end
