standin: state after a supply ramp, written as the seed table

vdd vdd 0 pwl(0 0 1u {vdd})
xdut vdd out standin

.control
tran 10n 5u 4u
set wr_vecnames
set wr_singlescale
wrdata seed.dat all
.endc
.end
