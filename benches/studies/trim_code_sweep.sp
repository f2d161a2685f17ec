bandgap: VREF at every trim code at 27 C, by a dc sweep of the code from 8

* Study of finding B7, not a bench of the block: the trim code comes from one source, vcode, through behavioural
* sources that type out its four bits, so a dc sweep of vcode carries each code's operating point on to the next.
* Run through the seeded driver on the folder of a trim run that signoff sim left, for example:
*   PDK=ihp-sg13g2 SIGNOFF_HEADER=RUN/header.spice SIGNOFF_NETLIST=RUN/cells.spice SIGNOFF_DIR=STUDY \
*   .venv/bin/python -m pegref.analysis.seeded benches/bandgap/powerup.sp benches/studies/trim_code_sweep.sp
* with RUN = build/signoff/bandgap.sim.trim/spec/trim/fast_hot_temp_27 and STUDY an empty folder holding the kit's
* .spiceinit with set num_threads=1 and optran 1 1 1 0 10u 0 added.

vdda vdda 0 {vdd}
een en 0 vdda 0 1
vcode code 0 8
btrim3 trim3 0 v = {vdd} * floor((v(code) + 0.5) / 8)
btrim2 trim2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim1 trim1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim0 trim0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))

xdut vdda 0 vref iptat en trim3 trim2 trim1 trim0 bandgap
cload vref 0 5p
viptat iptat sink 0
xsink sink sink 0 0 sg13_hv_nmos w=8u l=10u ng=2

.control
set numdgt = 10
dc vcode 8 15 1
print v(code) v(trim3) v(trim2) v(trim1) v(trim0) vref
dc vcode 8 0 -1
print v(code) v(trim3) v(trim2) v(trim1) v(trim0) vref
.endc
.end
