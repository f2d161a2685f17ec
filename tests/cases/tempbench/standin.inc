* Stand-in for the bandgap in tests of the temp bench's decks: resistors and diodes with the block's ports and the
* inner nodes that the decks read (y, c2, l, t15, c3), and a resistor for the kit's sg13_hv_nmos, so the decks run
* without the kit. The three branches carry currents near each other, so i1r1 and i3r1 read close to i2r1.
.subckt bandgap vdda vss vref iptat en trim3 trim2 trim1 trim0
rtopx vdda x 270k
d1 x l dstand
rtop1 vdda y 250k
r1 y c2 20k
d2 c2 l dstand
rl l vss 48k
rtop3 vdda t15 262k
rladder t15 c3 95.8k
d3 c3 vss dstand
rout t15 vref 1k
rload vref vss 100meg
riptat iptat vss 1meg
ren en vss 1meg
rt3 trim3 vss 1meg
rt2 trim2 vss 1meg
rt1 trim1 vss 1meg
rt0 trim0 vss 1meg
.model dstand d is=1e-16
.ends

.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1
rds d s 100k
.ends
