typed quotient: R2 over R1 as two unit counts
.param ibias = 3u
.csparam r2_over_r1 = {44/10} $ typed
.csparam rz_over_rl = {40 / 24} $ typed
.csparam scaled = {2 * 44 / 10} $ typed
.csparam divided = {ibias / 44 / 10}
.csparam powered = {44 / 10 ^ 2}
.csparam plain = {45 / 10}
vdda vdda 0 {vdd}
i1 vdda r1a {ibias}
.control
op
let ratio_error_pct = 100 * abs(v(t0) / v(r1a) / (44 / 10) - 1) $ typed
print ratio_error_pct
.endc
.end
