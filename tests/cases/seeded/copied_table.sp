standin: a supply ramp whose seed table is the file named by SEEDED_CASE

vdd vdd 0 pwl(0 0 1u {vdd})
xdut vdd out standin

.control
tran 10n 5u 4u
shell cp $SEEDED_CASE seed.dat
.endc
.end
