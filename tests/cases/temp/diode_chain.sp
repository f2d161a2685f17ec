diode bandgap from single operating points
* as diode_sweep.sp, one dc point every 5 C, assembled into a plot whose scale is temp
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
let temperatures = vector(34) * 5 - 40
let q1 = vector(34)
let q2 = vector(34)
let q3 = vector(34)
let index = 0
while index < 34
  let now = temperatures[index]
  dc temp $&now $&now 1
  let const.q1[index] = v(q1)
  let const.q2[index] = v(q2)
  let const.q3[index] = v(q3)
  let index = index + 1
end

setplot new
let temp = const.temperatures
let i1r1 = const.q1 - const.q2
let i3r1 = const.q3 - const.q2
let vref = const.q3 + 6.6 * i3r1
setscale temp
write temp.raw vref i1r1 i3r1
let vref_max_v = vecmax(vref)
let vref_min_v = vecmin(vref)
print vref_max_v vref_min_v > extrema.txt
quit
.endc
.end
