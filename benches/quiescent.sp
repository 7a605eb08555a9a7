* pa_top quiescent current, every block enabled, no RF drive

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

* Each stage's drain current is read from the inductor branches of the winding
* that feeds it, so no source is added inside the macro.
.save i(vvdd) i(vvdd_logic) i(viref_rail) v(bias_ready)
.save v(xdut.xcore.vbias_power) v(xdut.bias_driver)
.save l.xdut.xout_balun.lpa#branch l.xdut.xout_balun.lpb#branch
.save l.xdut.xcore.xinterstage.lpa#branch l.xdut.xcore.xinterstage.lpb#branch

.control
tran 1n 1u
let power = abs(l.xdut.xout_balun.lpa#branch) + abs(l.xdut.xout_balun.lpb#branch)
let driver = abs(l.xdut.xcore.xinterstage.lpa#branch) + abs(l.xdut.xcore.xinterstage.lpb#branch)
let total = -(i(vvdd) + i(vvdd_logic) + i(viref_rail))
meas tran total_avg avg total from=0.8u to=1u
meas tran power_avg avg power from=0.8u to=1u
meas tran driver_avg avg driver from=0.8u to=1u
meas tran ready_level avg v(bias_ready) from=0.8u to=1u
meas tran vbias_power_v avg v(xdut.xcore.vbias_power) from=0.8u to=1u
meas tran vbias_driver_v avg v(xdut.bias_driver) from=0.8u to=1u
let idd_ma = total_avg * 1e3
let idd_power_ma = power_avg * 1e3
let idd_driver_ma = driver_avg * 1e3
let idd_control_ma = (total_avg - power_avg - driver_avg) * 1e3
print idd_ma idd_power_ma idd_driver_ma idd_control_ma vbias_power_v vbias_driver_v
.endc

.end
