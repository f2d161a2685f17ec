bandgap: VREF and branch currents over VDDA from 1.65 to 3.3 V

* SUPPLY SWEPT, ENABLE AND CODE 8 FOLLOWING IT
vdda vdda 0 {vdd}
een en 0 vdda 0 1
etrim3 trim3 0 vdda 0 1
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* BLOCK AND LOADS
xdut vdda 0 vref iptat en trim3 trim2 trim1 trim0 bandgap
cload vref 0 5p
viptat iptat sink 0
xsink sink sink 0 0 sg13_hv_nmos w=8u l=10u ng=2

* SWEEP FROM THE CORNER'S SUPPLY
* The first point is solved from the seed, which settles at the corner's own supply, and every other point from
* its neighbour, so the sweep runs from {vdd} to the other end of 1.65 to 3.3 V.
.csparam sweep_start = {vdd}
.csparam sweep_stop = {vdd > 2.475 ? 1.65 : 3.3}
.csparam sweep_step = {vdd > 2.475 ? -0.01 : 0.01}

.control
dc vdda $&sweep_start $&sweep_stop $&sweep_step

* branch currents times R1, from the drops
let i2r1 = v(xdut.y) - v(xdut.c2)
let i1r1 = v(xdut.l) / bandgap_rl_over_r1 - i2r1
let i3r1 = (v(xdut.t15) - v(xdut.c3)) / bandgap_ladder_over_r1

* The post script reads this table (each vector after its own copy of the sweep), checks every point's
* branch currents and the steps, and prints vref_change_mv and iptat_change_pct. IPTAT flows from the block
* into viptat's positive node, so i(viptat) is positive.
wrdata vdda.dat v(vdda) v(vref) i1r1 i3r1 i(viptat)
.endc
.end
