* pa_top wake-up 100 ns after a full wake-up and shut-down, sequencer RTL in Icarus through d_cosim

.include wake_harness.spice

.param vdd=2.5 vdd_logic=1.8
.param t_release=20n t_reset=40n t_enable=500n t_disable=1100n t_again=1200n

* reference current
.include reference.spice

* enable
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd_logic} {t_disable} {vdd_logic}
+ {t_disable+1n} 0 {t_again} 0 {t_again+1n} {vdd_logic})

.save v(enable) v(vdd_logic) v(en_bias) v(en_driver) v(en_power) v(bias_ready) v(timeout_a)
.save v(xdut.xcore.vbias_power) v(xdut.xcore.stage_in_p) v(xdut.xcore.stage_in_n)

.control
tran 0.1n 2700n 0 0.5n

let half = 0.5 * v(vdd_logic)[0]
let enabled = v(enable) gt half
let t_first = vecmin(time + 1 - enabled)
let t_fall = vecmin(time + 1 - (1 - enabled) * (time gt t_first))
let t_enable = vecmin(time + 1 - enabled * (time gt t_fall))
let gate = (v(xdut.xcore.stage_in_p) + v(xdut.xcore.stage_in_n)) / 2
let gate_final = gate[0]
let after = time ge t_enable
let last = length(time) - 1

* second wake-up
let gate_out = abs(gate - gate_final) gt 0.05 * gate_final
let gate_last_out = vecmax(time * gate_out * after)
let gate_settled = vecmin(time + 1 - (time gt gate_last_out))
let power_dropped = vecmax((v(en_power) lt half) * (time gt t_fall))
let power_rose = power_dropped * (v(en_power)[last] gt half)
let timed_out = vecmax((v(timeout_a) gt half) * after)
let unsettled = gate_out[last]

* bias_ready falls while en_bias is high, in both wake-ups
let from_first = time ge t_first
let ready_high = v(bias_ready) gt half
let bias_high = v(en_bias) gt half
let fell = ready_high[0,last-1] * (1 - ready_high[1,last]) * bias_high[1,last] * from_first[1,last]
let ready_falls = mean(fell) * length(fell)
print ready_falls

let timeout = timed_out
print timeout
let failed = (power_rose eq 0) + timed_out + unsettled
if failed gt 0
  echo "wake_ns = nan"
else
  let wake_ns = (gate_settled - t_enable) * 1e9
  print wake_ns
end
.endc

.end
