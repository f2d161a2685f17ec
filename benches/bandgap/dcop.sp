bandgap: supply current and untrimmed VREF at code 8

* SUPPLY, ENABLE AND CODE 8
vdda vdda 0 {vdd}
een en 0 vdda 0 1
etrim3 trim3 0 vdda 0 1
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* BLOCK AND LOADS
* IPTAT ends in a diode-connected NMOS of the size of the bias tree's PTAT reference.
xdut vdda 0 vref iptat en trim3 trim2 trim1 trim0 bandgap
cload vref 0 5p
viptat iptat sink 0
xsink sink sink 0 0 sg13_hv_nmos w=8u l=10u ng=2

.control
op

* branch currents times R1, from the drops
let i2r1 = v(xdut.y) - v(xdut.c2)
let i1r1 = v(xdut.l) / bandgap_rl_over_r1 - i2r1
let i3r1 = (v(xdut.t15) - v(xdut.c3)) / bandgap_ladder_over_r1
let i1r1_mv = 1000 * i1r1
let i2r1_mv = 1000 * i2r1
let i3r1_mv = 1000 * i3r1
let branch_mismatch_pct = 100 * abs(i1r1 / i3r1 - 1)
print i1r1_mv
print i2r1_mv
print i3r1_mv
print branch_mismatch_pct

let idda_ua = -1e6 * i(vdda)
let iptat_ua = 1e6 * i(viptat)
print idda_ua
print iptat_ua

* A point where branch 1 and branch 3 part by more than 5 % is no operating point of the loop,
* so its VREF is not printed.
if branch_mismatch_pct < 5
  let vref_untrimmed_v = v(vref)
  print vref_untrimmed_v
else
  echo "branch 1 and branch 3 disagree, so VREF is not printed"
end
.endc
.end
