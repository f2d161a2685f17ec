bandgap: supply rejection at 1 kHz

* SUPPLY WITH 1 V OF AC, ENABLE AND CODE 8
* EN and TRIM3 follow VDDA in the ac run too, as logic from the same supply would.
vdda vdda 0 dc {vdd} ac 1
een en 0 vdda 0 1
etrim3 trim3 0 vdda 0 1
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* BLOCK AND LOADS
xdut vdda 0 vref iptat en trim3 trim2 trim1 trim0 bandgap
cload vref 0 5p
viptat iptat sink 0
xsink sink sink 0 0 sg13_hv_nmos w=8u l=10u ng=2

.control
ac dec 10 1 10meg
let rejection_db = db(v(vref) / v(vdda))
meas ac rejection_1khz_db find rejection_db at=1k
let psr_1khz_db = rejection_1khz_db
print psr_1khz_db
.endc
.end
