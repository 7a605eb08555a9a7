* pa_top kicked at the driver drains, differential and then common-mode, ringing decay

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

* 50 ps current kicks of 2 mA into the driver drains: opposite at 2 ns, alike at 12 ns.
* They stand for a disturbance only and are not part of the macro.
ikick_diff_p 0 xdut.xcore.drv_out_p pulse(0 2m 2n 10p 10p 30p)
ikick_diff_n xdut.xcore.drv_out_n 0 pulse(0 2m 2n 10p 10p 30p)
ikick_cm_p 0 xdut.xcore.drv_out_p pulse(0 2m 12n 10p 10p 30p)
ikick_cm_n 0 xdut.xcore.drv_out_n pulse(0 2m 12n 10p 10p 30p)

.save v(xdut.xcore.drv_out_p) v(xdut.xcore.drv_out_n)

.control
tran 1p 22n 0 2p
let diff = v(xdut.xcore.drv_out_p) - v(xdut.xcore.drv_out_n)
let common = (v(xdut.xcore.drv_out_p) + v(xdut.xcore.drv_out_n)) / 2
let diff_rest = diff[0]
let common_rest = common[0]
let diff_swing = abs(diff - diff_rest)
let common_swing = abs(common - common_rest)

* ringing after each kick, early window against a window 7 ns later
meas tran diff_early max diff_swing from=2.1n to=4n
meas tran diff_late max diff_swing from=9n to=11n
meas tran common_early max common_swing from=12.1n to=14n
meas tran common_late max common_swing from=19n to=21n
let diff_decay = diff_late / diff_early
let common_decay = common_late / common_early
let diff_kick_mv = diff_early * 1e3
let common_kick_mv = common_early * 1e3
print diff_decay common_decay diff_kick_mv common_kick_mv
.endc

.end
