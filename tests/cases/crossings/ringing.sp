* Copy of benches/ringing.sp for the crossing edit tests: pa_top kicked at the driver drains and at the power-stage drains

.include ../spice/pa_top.spice

.param vdd=2.5 vdd_logic=1.8

* supplies and references
.include supplies.spice
.include reference.spice

* RF ports terminated
rsource rf_in 0 50
rload rf_out 0 50

* enables held high through the source resistance of a logic output
venable enable_source 0 {vdd_logic}
rbias enable_source en_bias 200
rdriver enable_source en_driver 200
rpower enable_source en_power 200
cready bias_ready 0 5f

xdut rf_in rf_out vdd 0 vdd_logic iref vthreshold en_bias en_driver en_power bias_ready pa_top

* 50 ps current kicks of 2 mA, 10 ns apart: driver drains opposite at 2 ns and
* alike at 12 ns, power-stage drains opposite at 22 ns and alike at 32 ns.
* They stand for a disturbance only and are not part of the macro.
ikick_driver_diff_p 0 xdut.xcore.drv_out_p pulse(0 2m 2n 10p 10p 30p)
ikick_driver_diff_n xdut.xcore.drv_out_n 0 pulse(0 2m 2n 10p 10p 30p)
ikick_driver_cm_p 0 xdut.xcore.drv_out_p pulse(0 2m 12n 10p 10p 30p)
ikick_driver_cm_n 0 xdut.xcore.drv_out_n pulse(0 2m 12n 10p 10p 30p)
ikick_output_diff_p 0 xdut.xcore.pwr_out_p pulse(0 2m 22n 10p 10p 30p)
ikick_output_diff_n xdut.xcore.pwr_out_n 0 pulse(0 2m 22n 10p 10p 30p)
ikick_output_cm_p 0 xdut.xcore.pwr_out_p pulse(0 2m 32n 10p 10p 30p)
ikick_output_cm_n 0 xdut.xcore.pwr_out_n pulse(0 2m 32n 10p 10p 30p)

.save v(xdut.xcore.drv_out_p) v(xdut.xcore.drv_out_n) v(xdut.xcore.pwr_out_p) v(xdut.xcore.pwr_out_n)

.control
tran 1p 42n 0 2p

* swings against the resting point
let driver_diff = v(xdut.xcore.drv_out_p) - v(xdut.xcore.drv_out_n)
let driver_common = (v(xdut.xcore.drv_out_p) + v(xdut.xcore.drv_out_n)) / 2
let output_diff = v(xdut.xcore.pwr_out_p) - v(xdut.xcore.pwr_out_n)
let output_common = (v(xdut.xcore.pwr_out_p) + v(xdut.xcore.pwr_out_n)) / 2
let driver_diff_swing = abs(driver_diff - driver_diff[0])
let driver_common_swing = abs(driver_common - driver_common[0])
let output_diff_swing = abs(output_diff - output_diff[0])
let output_common_swing = abs(output_common - output_common[0])

* ringing after each kick, early window against a window 7 ns later
meas tran interstage_diff_early max driver_diff_swing from=2.1n to=4n
meas tran interstage_diff_late max driver_diff_swing from=9n to=11n
meas tran interstage_common_early max driver_common_swing from=12.1n to=14n
meas tran interstage_common_late max driver_common_swing from=19n to=21n
meas tran output_diff_early max output_diff_swing from=22.1n to=24n
meas tran output_diff_late max output_diff_swing from=29n to=31n
meas tran output_common_early max output_common_swing from=32.1n to=34n
meas tran output_common_late max output_common_swing from=39n to=41n

let interstage_diff_decay = interstage_diff_late / interstage_diff_early
let interstage_common_decay = interstage_common_late / interstage_common_early
let output_diff_decay = output_diff_late / output_diff_early
let output_common_decay = output_common_late / output_common_early
let interstage_diff_kick_mv = interstage_diff_early * 1e3
let interstage_common_kick_mv = interstage_common_early * 1e3
let output_diff_kick_mv = output_diff_early * 1e3
let output_common_kick_mv = output_common_early * 1e3
print interstage_diff_decay interstage_common_decay output_diff_decay output_common_decay
print interstage_diff_kick_mv interstage_common_kick_mv output_diff_kick_mv output_common_kick_mv
.endc

.end
