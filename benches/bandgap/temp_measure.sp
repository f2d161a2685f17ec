bandgap: extrema, box and drift of the temperature curve that the temp bench's driver joined

* curve.raw is the curve of temp.sp from -40 to 125 C, written by the driver as an ASCII raw file with the scale
* temp-sweep. ngspice in batch mode voids a deck without a circuit or without an analysis, so the deck holds one
* resistor and solves its operating point first; nothing of the bandgap is simulated here.
rnone none 0 1

.csparam box_low_c = -40
.csparam box_high_c = 125

.control
set numdgt = 12
op
load curve.raw

* EXTREMA OF THE WHOLE VECTOR, FOR THE NUMPY REDUCTION
let vref_max_v = vecmax(vref)
let vref_min_v = vecmin(vref)
print vref_max_v vref_min_v > extrema.txt

* BOX OVER -40 TO 125 C
* ngspice 45 clips a from/to interval that reaches past the curve without an error (H12 in the review record), so
* VREF is also found at each end of the interval, which fails for an end past the curve, and drift_ppm is printed
* only where both ends lie inside the box.
meas dc box_max_v max vref from=$&box_low_c to=$&box_high_c
meas dc box_min_v min vref from=$&box_low_c to=$&box_high_c
meas dc vref_low_end_v find vref at=$&box_low_c
meas dc vref_high_end_v find vref at=$&box_high_c
meas dc vref_27_v find vref at=27
let low_inside = (vref_low_end_v >= box_min_v) & (vref_low_end_v <= box_max_v)
let high_inside = (vref_high_end_v >= box_min_v) & (vref_high_end_v <= box_max_v)
if low_inside & high_inside
  let drift_ppm = 1e6 * (box_max_v - box_min_v) / (vref_27_v * (box_high_c - box_low_c))
  print drift_ppm
else
  echo "VREF at an end of the interval lies outside the box, so no drift is printed"
end

* THE CURVE AGAIN, BINARY, FOR THE NUMPY REDUCTION
set filetype = binary
write temp.raw vref i1r1 i3r1
.endc
.end
