bandgap: VREF at every trim code at 27 C

* The rows of this bench carry at = {temp = 27}, so the corner and its seed are at 27 C. Each code is one
* operating point, a dc temp 27 27 1 (never option temp, see Benches in the plan), started from the seed at code 8.

* SUPPLY, ENABLE AND CODE (TRIM3 IS THE MOST SIGNIFICANT BIT), SET BY ALTER BELOW
vdda vdda 0 {vdd}
een en 0 vdda 0 1
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
.csparam supply = {vdd}

* BLOCK AND LOADS
xdut vdda 0 vref iptat en trim3 trim2 trim1 trim0 bandgap
cload vref 0 5p
viptat iptat sink 0
xsink sink sink 0 0 sg13_hv_nmos w=8u l=10u ng=2

.control
set numdgt = 10
let ladder = vector(16)
let apart = vector(16)
let code = 0
while code < 16
  let level3 = supply * floor(code / 8)
  let level2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = supply * (code - 2 * floor(code / 2))
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  dc temp 27 27 1
  let i2r1 = v(xdut.y) - v(xdut.c2)
  let i1r1 = v(xdut.l) / bandgap_rl_over_r1 - i2r1
  let i3r1 = (v(xdut.t15) - v(xdut.c3)) / bandgap_ladder_over_r1
  let const.ladder[code] = v(vref)
  let const.apart[code] = 100 * abs(i1r1 / i3r1 - 1)
  let code = code + 1
end

setplot const
let branch_mismatch_pct = vecmax(apart)
print branch_mismatch_pct
* A code whose branch 1 and branch 3 part by more than 5 % is no operating point of the loop, so the ladder is not
* written and the post command, which needs all 16 codes, fails the run.
if branch_mismatch_pct < 5
  let vref_code0 = ladder[0]
  let vref_code1 = ladder[1]
  let vref_code2 = ladder[2]
  let vref_code3 = ladder[3]
  let vref_code4 = ladder[4]
  let vref_code5 = ladder[5]
  let vref_code6 = ladder[6]
  let vref_code7 = ladder[7]
  let vref_code8 = ladder[8]
  let vref_code9 = ladder[9]
  let vref_code10 = ladder[10]
  let vref_code11 = ladder[11]
  let vref_code12 = ladder[12]
  let vref_code13 = ladder[13]
  let vref_code14 = ladder[14]
  let vref_code15 = ladder[15]
  print vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5 vref_code6 vref_code7 > trim.txt
  print vref_code8 vref_code9 vref_code10 vref_code11 vref_code12 vref_code13 vref_code14 vref_code15 >> trim.txt
else
  echo "branch 1 and branch 3 disagree at some code, so no ladder is written"
end
.endc
.end
