* a resistor, a diode and a diode-connected MOS between VDD and ground, no kit models
.subckt standin VDD OUT
r1 VDD mid 10k
d1 mid 0 dstandin
r2 mid OUT 1k
c1 OUT 0 1p
m1 OUT OUT 0 0 nstandin w=10u l=1u
.model dstandin d is=1e-14
.model nstandin nmos level=1 vto=0.5 kp=100u
.ends standin
