npn13G2 common-centroid arrays: delta VBE of the unit and N groups at equal group current

* 1 uA per unit-group instance, and the N group carries the same total
.param iunit = 1u
vdda vdda 0 {vdd}

* BANDGAP POINT, M = 4 AND N = 24 WITH Q3
xbig c1 0 c2 0 c3 0 0 npn_m4n24
ibig1 vdda c1 {4 * iunit}
ibig2 vdda c2 {4 * iunit}
ibig3 vdda c3 {4 * iunit}

* SECOND POINT, M = 1 AND N = 8
xsmall d1 0 d2 0 0 npn_m1n8
ismall1 vdda d1 {iunit}
ismall2 vdda d2 {iunit}

* MISMATCH-FREE REFERENCE
* Single kit devices at the arrays' current densities with mm_ok=0, which the kit's
* mismatch library honours, so dvbe_mv holds only the sample's mismatch part.
xref1 r1 r1 0 0 npn13G2 Nx=1 le=0.9u we=0.07u mm_ok=0
xref24 r24 r24 0 0 npn13G2 Nx=1 le=0.9u we=0.07u mm_ok=0
iref1 vdda r1 {iunit}
iref24 vdda r24 {iunit / 24}

* bench temperature as a node voltage, for kT/q
btemp tc 0 v = temper

.control
op
let vt = 1.380649e-23 * (v(tc) + 273.15) / 1.602176634e-19
let dvbe_ratio = (v(c1) - v(c2)) / (vt * ln(24))
let dvbe_mv = 1000 * ((v(c1) - v(c2)) - (v(r1) - v(r24)))
let dvbe_total_mv = 1000 * (v(c1) - v(c2))
print dvbe_ratio
print dvbe_mv
print dvbe_total_mv
let dvbe_ratio = (v(d1) - v(d2)) / (vt * ln(8))
let dvbe_m1n8_mv = 1000 * (v(d1) - v(d2))
print dvbe_ratio
print dvbe_m1n8_mv
.endc
.end
