cmim decoupling cells: capacitance from an ac run, and the density of the large cell

* Every top plate is driven from a source at {vdd} with 1 V of ac; the bottom plate and the ring are at ground.
* At 1 MHz the model's 55 mohm in series shifts the reading by under 1e-9, so C = imag(I) / (2 pi f).
vmiller tm 0 dc {vdd} ac 1
xmiller tm 0 0 cmim_miller
vbias tb 0 dc {vdd} ac 1
xbias tb 0 0 cmim_bias
vlarge tl 0 dc {vdd} ac 1
xlarge tl 0 0 cmim_large

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* capacitance into each top plate; a source's current flows in at its plus node, so it reads negative
let miller_pf = 1e12 * imag(-i(vmiller)) / omega
let bias_pf = 1e12 * imag(-i(vbias)) / omega
let large_pf = 1e12 * imag(-i(vlarge)) / omega
print miller_pf
print bias_pf
print large_pf

* Cell areas (um2) from the drawn sizes, ring included; they must follow pegref.cells, which
* tests/test_decap_bench.py checks. Only the large cell's density is judged.
let miller_density_ff = 1000 * miller_pf / (94.96 * 33.76)
let bias_density_ff = 1000 * bias_pf / (23.76 * 23.76)
let density_ff_per_um2 = 1000 * large_pf / (124.96 * 124.96)
print miller_density_ff
print bias_density_ff
print density_ff_per_um2
.endc
.end
