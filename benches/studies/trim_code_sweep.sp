bandgap: VREF at every trim code at 27 C, by a dc sweep of the code from 8

* Study of finding B7, not a bench of the block: the trim code comes from one source, vcode, through behavioural
* sources that type out its four bits, so a dc sweep of vcode carries each code's operating point on to the next.
* It writes every node at every code of both sweeps (up.dat, down.dat).
* benches/studies/trim_code_sweep.sh runs it on the folder of a trim run, once for each reltol.

vdda vdda 0 {vdd}
een en 0 vdda 0 1
.csparam study_reltol = 1e-5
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
option reltol = $&study_reltol
set numdgt = 10
set wr_vecnames
set wr_singlescale
* upwards only to code 11: at fast_hot the sweep stops at code 12 (finding B7)
dc vcode 8 11 1
wrdata up.dat all
print v(code) vref v(xdut.t15)
dc vcode 8 0 -1
wrdata down.dat all
print v(code) vref v(xdut.t15)
.endc
.end
