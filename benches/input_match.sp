pirouette-pa input match: S11 at rf_in, every block enabled, rf_out in 50 Ohm

.include spice/pa_top.spice

* supplies, reference and threshold
.include supplies.spice
.include reference.spice

* enables held on
venable enable 0 {vdd_logic}
ren_bias enable en_bias 1k
ren_driver enable en_driver 1k
ren_power enable en_power 1k

xdut rf_in rf_out vdd 0 vdd_logic iref vthreshold en_bias en_driver en_power bias_ready pa_top
cready bias_ready 0 10f

vport_1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport_2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 33 2.40e9 2.48e9
let s11_db = db(S_1_1)
let s11_max_db = vecmax(s11_db)
let s21_min_db = vecmin(db(S_2_1))
print s11_max_db
print s21_min_db
.endc

.end
