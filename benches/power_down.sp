* pa_top power-down current, every enable low

.include ../spice/pa_top.spice

.param vdd=2.5 vdd_logic=1.8

* supplies and references
.include supplies.spice
.include reference.spice

* RF ports terminated
rsource rf_in 0 50
rload rf_out 0 50

* enables held low through the source resistance of a logic output
venable enable_source 0 0
rbias enable_source en_bias 200
rdriver enable_source en_driver 200
rpower enable_source en_power 200
cready bias_ready 0 5f

xdut rf_in rf_out vdd 0 vdd_logic iref vthreshold en_bias en_driver en_power bias_ready pa_top

.save i(vvdd) i(vvdd_logic) i(viref_rail) v(bias_ready)

.control
tran 1n 2u
meas tran supply_vdd avg i(vvdd) from=1.5u to=2u
meas tran supply_logic avg i(vvdd_logic) from=1.5u to=2u
meas tran supply_reference avg i(viref_rail) from=1.5u to=2u
let idd_ua = -(supply_vdd + supply_logic + supply_reference) * 1e6
let iref_ua = -supply_reference * 1e6
print idd_ua iref_ua
.endc

.end
