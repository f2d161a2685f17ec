diode bandgap over temperature
* branches 1 and 3 over a unit diode, branch 2 over 24, branch 3 carrying 1 % more
i1 0 q1 dc 10u
d1 q1 0 dunit
i2 0 q2 dc 10u
d2 q2 0 dunit 24
i3 0 q3 dc 10.1u
d3 q3 0 dunit
.model dunit d is=1e-16 n=1 eg=1.12 xti=3
.options reltol=1e-5
.control
set numdgt = 10
dc temp -40 125 1
let i1r1 = v(q1) - v(q2)
let i3r1 = v(q3) - v(q2)
let vref = v(q3) + 6.6 * i3r1
write temp.raw vref i1r1 i3r1
let vref_max_v = vecmax(vref)
let vref_min_v = vecmin(vref)
print vref_max_v vref_min_v > extrema.txt
quit
.endc
.end
