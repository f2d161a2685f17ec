wrdata table of a VDDA sweep, written by this deck as wrdata_vdda.dat for the vdda post command tests
* Run in this folder with "ngspice -b wrdata_vdda.sp" and commit wrdata_vdda.dat with it.
* Diodes, resistors and a current source stand in for the bandgap, so that the table has the bench's five vectors.
vsupply vdda 0 3.3

* BRANCH 1 AND BRANCH 3
r1 vdda n1 20k
rs1 n1 a1 1k
d1 a1 0 dstand
r3 vdda n3 20.2k
rs3 n3 a3 1k
d3 a3 0 dstand

* REFERENCE
rref vdda k 50k
dk1 k m dstand
dk2 m 0 dstand

* IPTAT
* A 10 uA source with 100 Mohm of output resistance changes by about 0.16 % over the sweep, as a mirror would.
iptat 0 p 10u
rout vdda p 100meg
viptat p sink 0
dsink sink 0 dstand

.model dstand d is=1e-14 n=1

.control
set num_threads=1
set numdgt=10
dc vsupply 1.65 3.3 0.05
let vref = v(k)
let i1r1 = v(n1) - v(a1)
let i3r1 = v(n3) - v(a3)
wrdata wrdata_vdda.dat v(vdda) vref i1r1 i3r1 i(viptat)
.endc
.end
