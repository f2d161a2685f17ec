bandgap: supply current with EN low

* SUPPLY, ENABLE LOW AND CODE 8
vdda vdda 0 {vdd}
ven en 0 0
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
op
let idda_off_na = -1e9 * i(vdda)
let iptat_off_na = 1e9 * i(viptat)
print idda_off_na
print iptat_off_na
.endc
.end
