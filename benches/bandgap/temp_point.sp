bandgap: VREF at 27 C at one trim code, reached by a dc temp sweep from a start that the temp bench's driver gives

* The driver (python -m pegref.analysis.tempbench) puts three lines before this body: .param trim_code, and
* .csparam sweep_from and sweep_step. The bridge sweeps from the corner's temperature to 27 C at code 8; each point
* of the trim search is a single point, sweep_from 27 and sweep_step 1. The deck starts from a .nodeset of the
* stage before it.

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
dc temp $&sweep_from 27 $&sweep_step

* every node at every point; the driver starts the next stage from the last one, at 27 C
set wr_vecnames
set wr_singlescale
wrdata point.dat all

* branch currents times R1, from the drops; the driver reads the last point
* (ngspice refuses to index a vector of one point, so the table carries them rather than print)
let i2r1 = v(xdut.y) - v(xdut.c2)
let i1r1 = v(xdut.l) / bandgap_rl_over_r1 - i2r1
let i3r1 = (v(xdut.t15) - v(xdut.c3)) / bandgap_ladder_over_r1
wrdata branches.dat vref i1r1 i3r1
let trim_target_v = bandgap_trim_target_v
print trim_target_v
.endc
.end
