standin: a supply ramp that writes no seed table

vdd vdd 0 pwl(0 0 1u {vdd})
xdut vdd out standin

.control
tran 10n 5u 4u
.endc
.end
