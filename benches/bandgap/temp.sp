bandgap: VREF over -40 to 125 C at the chosen trim code, in two dc temp sweeps from 25 C

* The driver (python -m pegref.analysis.tempbench) puts .param trim_code and .csparam temp_step, anchor_c, low_c
* and high_c before this body, and starts the deck from a .nodeset of the trim search's point at that code, 27 C.
* Both sweeps start at the anchor next to 27 C and carry each point on to the next; the driver joins them into one
* curve on an even grid.

* SUPPLY, ENABLE AND CODE (TRIM3 IS THE MOST SIGNIFICANT BIT)
vdda vdda 0 {vdd}
een en 0 vdda 0 1
vtrim3 trim3 0 {vdd * floor(trim_code / 8)}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}

* BLOCK AND LOADS
xdut vdda 0 vref iptat en trim3 trim2 trim1 trim0 bandgap
cload vref 0 5p
viptat iptat sink 0
xsink sink sink 0 0 sg13_hv_nmos w=8u l=10u ng=2

.control
set numdgt = 10
set wr_vecnames
set wr_singlescale

* UPPER HALF
dc temp $&anchor_c $&high_c $&temp_step
let i2r1 = v(xdut.y) - v(xdut.c2)
let i1r1 = v(xdut.l) / bandgap_rl_over_r1 - i2r1
let i3r1 = (v(xdut.t15) - v(xdut.c3)) / bandgap_ladder_over_r1
wrdata temp_hot.dat vref i1r1 i3r1

* LOWER HALF
let down = -temp_step
dc temp $&anchor_c $&low_c $&down
let i2r1 = v(xdut.y) - v(xdut.c2)
let i1r1 = v(xdut.l) / bandgap_rl_over_r1 - i2r1
let i3r1 = (v(xdut.t15) - v(xdut.c3)) / bandgap_ladder_over_r1
wrdata temp_cold.dat vref i1r1 i3r1
.endc
.end
