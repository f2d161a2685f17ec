bandgap_core: state after a supply ramp, the seed of the loop bench

* SUPPLY RAMP, ENABLE AND CODE 8
vdda vdda 0 pwl(0 0 10u {vdd})
een en 0 vdda 0 1
etrim3 trim3 0 vdda 0 1
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* BLOCK AND LOADS
xdut vdda 0 vref iptat en trim3 trim2 trim1 trim0 lpo lpi bandgap_core

* PROBE AT DC
vprobe lpi lpo dc 0
iprobe 0 lpo dc 0
cload vref 0 5p

* KICK
* Bench currents into X and BN lift the core and its bias cell off their zero-current states whatever the block's
* own start-up does, so the seed is the operating point the design is meant to hold, and only the startup bench
* judges the start-up.
ikick 0 xdut.x pwl(0 0 12u 0 12.1u 1u 17u 1u 17.1u 0)
ikick_bias 0 xdut.bn pwl(0 0 12u 0 12.1u 1u 17u 1u 17.1u 0)

* SEED COMPENSATION
* A bench capacitor from o1 to LPO holds the loop stable during the ramp whatever the block's own Miller path is,
* so a core with a shrunk capacitor still settles to its operating point and the loop bench can read its margin.
cseed xdut.o1 lpo 5p
viptat iptat sink 0
xsink sink sink 0 0 sg13_hv_nmos w=8u l=10u ng=2

.control
* Only the last 5 us are kept, since the table holds every node and device-internal node. The seed is their
* average, which a loop that rings (a shrunk Miller capacitor) needs over several periods.
tran 0.1u 70u 65u 0.5u
set wr_vecnames
set wr_singlescale
wrdata seed.dat all
.endc
.end
