* pa_bias_ready trip points, input ramped slowly up past vthreshold and back down

.param vdd=2.5 vdd_logic=1.8
.param t_up=2u t_top=22u t_down=24u t_bottom=44u v_low=0.3 v_high=0.6

* supplies, threshold and reference current
.include supplies.spice
.include reference.spice

* Tail bias from pa_bias itself, with every enable driven at vdd level the
* way the level shifters leave them while only en_bias is high
vhigh high_source 0 {vdd}
rbias_on high_source bias_on 2k
rdriver_off high_source driver_off 2k
rpower_off high_source power_off 2k
rbias_off bias_off 0 2k
rdriver_on driver_on 0 2k
rpower_on power_on 0 2k
xbias vdd 0 iref bias_on bias_off driver_on driver_off power_on power_off tail_gate bias_driver
+ bias_power replica pa_bias

* Input ramp through about the output resistance of the class-B replica
vramp ramp_source 0 pwl(0 {v_low} {t_up} {v_low} {t_top} {v_high} {t_down} {v_high} {t_bottom} {v_low})
rramp ramp_source comparator_in 1k

xdut vdd vdd_logic 0 tail_gate bias_off comparator_in vthreshold bias_ready pa_bias_ready
cready bias_ready 0 5f

.save v(ramp_source) v(comparator_in) v(bias_ready) v(vdd_logic)

.control
tran 5n 46u 0 10n

let half = 0.5 * v(vdd_logic)[0]
let ready = v(bias_ready) gt half
let vin = v(comparator_in)

* ramp phases from the source itself
let at_top = v(ramp_source) ge (vecmax(v(ramp_source)) - 1m)
let top_first = vecmin(time + 1 - at_top)
let top_last = vecmax(time * at_top)
let rising_ramp = time le top_first
let falling_ramp = time ge top_last
let low_at_start = 1 - ready[0]

* rising trip: lowest input seen high on the way up
let high_up = ready * rising_ramp
if (vecmax(high_up) gt 0) & (low_at_start gt 0)
  let trip_rising_v = vecmin(vin + 10 * (1 - high_up))
  print trip_rising_v
else
  let trip_rising_v = 0
  echo "trip_rising_v = nan"
end

* falling trip: highest input seen low on the way down, once it was high
let low_down = (1 - ready) * falling_ramp
let high_at_top = vecmax(ready * at_top)
if (vecmax(low_down) gt 0) & (high_at_top gt 0)
  let trip_falling_v = vecmax(vin - 10 * (1 - low_down))
  print trip_falling_v
else
  let trip_falling_v = 0
  echo "trip_falling_v = nan"
end

if (trip_rising_v gt 0) & (trip_falling_v gt 0)
  let hysteresis_mv = (trip_rising_v - trip_falling_v) * 1e3
  print hysteresis_mv
else
  echo "hysteresis_mv = nan"
end
.endc

.end
