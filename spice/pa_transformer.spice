* pa_transformer: lumped center-tapped transformer for the baluns and the interstage

* The kit has no inductor model, so the windings are ideal L and K elements.
* lp and ls are the end-to-end inductances, k the coupling between the
* windings and kct the coupling between the two halves of one winding.
* Each half carries omega L / Q of series resistance at fq, kept at dc, so the
* winding's dc drop is booked on the high side.
.subckt pa_transformer p1 p2 pct s1 s2 sct lp=2n ls=2n k=0.8 kct=0.5 q=10 fq=2.44e9 fself=23e9 cps=10f
.param lhp = {lp / (2 * (1 + kct))}
.param lhs = {ls / (2 * (1 + kct))}
.param rhp = {3.14159265 * fq * lp / q}
.param rhs = {3.14159265 * fq * ls / q}
.param khalf = {k * (1 + kct) / 2}
.param cwp = {1 / (39.4784176 * fself * fself * lp)}
.param cws = {1 / (39.4784176 * fself * fself * ls)}

* primary halves
lpa p1 pa {lhp}
rpa pa pct {rhp}
lpb pct pb {lhp}
rpb pb p2 {rhp}

* secondary halves
lsa s1 sa {lhs}
rsa sa sct {rhs}
lsb sct sb {lhs}
rsb sb s2 {rhs}

* magnetic coupling
kp lpa lpb {kct}
ks lsa lsb {kct}
k1 lpa lsa {khalf}
k2 lpb lsb {khalf}
k3 lpa lsb {khalf}
k4 lpb lsa {khalf}

* winding and interwinding capacitance
* fself is the resonance of one winding alone. Coupling pulls the resonance
* seen at a port with the other winding open about 25% lower.
cwp p1 p2 {cwp}
cws s1 s2 {cws}
cps1 p1 s1 {cps / 2}
cps2 p2 s2 {cps / 2}
.ends pa_transformer
