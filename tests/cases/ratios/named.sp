named ratios: R2 over R1 is 4.4 at this sizing, which the title may say
* 44 / 10 and 2.4 in a comment are not code
.param ibias = 3u ; 1.8 after a semicolon
vdda vdda 0 {vdd} $ 4.4 after a dollar
xbg r1a 0 0 rla 0 rba 0 rza 0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 rppd_bandgap
i1 vdda r1a {ibias}
.control
op
let ratio_error_pct = 100 * abs(v(t0) / v(r1a) / bandgap_r2_over_r1 - 1)
let tap = 1
while tap < 16
  let drawn = bandgap_r2_over_r1 + tap * bandgap_tap_over_r1
  let tap_error = 100 * abs(v(t$&tap) / v(r1a) / drawn - 1)
  let tap = tap + 1
end
let rl_error_pct = 100 * abs(v(rla) / v(r1a) / bandgap_rl_over_r1 - 1)
print ratio_error_pct rl_error_pct
.endc
.end
