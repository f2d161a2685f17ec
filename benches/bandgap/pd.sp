bandgap: supply current with EN low

* SUPPLY, ENABLE LOW AND CODE 8
vdda vdda 0 {vdd}
ven en 0 0
etrim3 trim3 0 vdda 0 1
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* BLOCK AND LOADS
xdut vdda 0 vref iptat en trim3 trim2 trim1 trim0 bandgap
cload vref 0 5p
viptat iptat sink 0
xsink sink sink 0 0 sg13_hv_nmos w=8u l=10u ng=2

* SUPPLY SWEPT DOWN FROM 3.3 V
* At ff, 125 C and 1.65 V the operating point with EN low fails every stepping stage from scratch (H15), while the
* one at 3.3 V converges, so a sweep carries that solution down past 1.65 V in 50 mV steps and the figures are
* read at the corner's supply. A supply outside the sweep fails the measures.
.csparam supply = {vdd}

.control
dc vdda 3.3 1.6 -0.05
meas dc idda_at_supply find i(vdda) at=$&supply
meas dc iptat_at_supply find i(viptat) at=$&supply
let idda_off_na = -1e9 * idda_at_supply
let iptat_off_na = 1e9 * iptat_at_supply
print idda_off_na
print iptat_off_na
.endc
.end
