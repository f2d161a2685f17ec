rppd interdigitated arrays: tap ratios against their drawn ratios

* The drawn ratios (bandgap_* and narrow_*) come from the sizing's include, which the header carries.
.param ibias = 3u
vdda vdda 0 {vdd}

* BANDGAP ARRAY
* Every group carries the same current, fed from VDDA, from its A end to ground, and the ladder from T15 to R2A.
xbg r1a 0 0 rla 0 rba 0 rza 0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 rppd_bandgap
i1 vdda r1a {ibias}
iladder vdda t15 {ibias}
irl vdda rla {ibias}
irb vdda rba {ibias}
irz vdda rza {ibias}

* NARROWEST SEGMENT
xnarrow raa 0 0 n0 n1 0 rppd_narrow
ira vdda raa {ibias}
inarrow vdda n1 {ibias}

.control
op

* ladder taps over R1: R2 below tap 0 and one trim segment a tap, so tap 15 is the whole ladder
* The worst starts from tap 0's own error, so a missing node leaves it undefined and voids the run.
let ratio_error_pct = 100 * abs(v(t0) / v(r1a) / bandgap_r2_over_r1 - 1)
let worst_tap = 0 * ratio_error_pct
let tap = 1
while tap < 16
  let drawn = bandgap_r2_over_r1 + tap * bandgap_tap_over_r1
  let tap_error = 100 * abs(v(t$&tap) / v(r1a) / drawn - 1)
  if tap_error > ratio_error_pct
    let ratio_error_pct = tap_error
    let worst_tap = tap
  end
  let tap = tap + 1
end
let r2_over_r1 = v(t15) / v(r1a)
print ratio_error_pct
print worst_tap
print r2_over_r1

* the other groups against R1, for the note
let rl_error_pct = 100 * abs(v(rla) / v(r1a) / bandgap_rl_over_r1 - 1)
let rb_error_pct = 100 * abs(v(rba) / v(r1a) / bandgap_rb_over_r1 - 1)
let rz_error_pct = 100 * abs(v(rza) / v(r1a) / bandgap_rz_over_r1 - 1)
print rl_error_pct
print rb_error_pct
print rz_error_pct

* narrow array: both taps against group RA
let narrow_ratio_error_pct = 100 * abs(v(n0) / v(raa) / narrow_rb_over_ra - 1)
let tap_error = 100 * abs(v(n1) / v(raa) / (narrow_rb_over_ra + narrow_tap_over_ra) - 1)
if tap_error > narrow_ratio_error_pct
  let narrow_ratio_error_pct = tap_error
end
print narrow_ratio_error_pct
.endc
.end
