* bandgap whose inner nets are held by sources, for the dcop bench's branch check: I2 R1 = 84 mV across
* y and c2, l at RL/R1 (I1 R1 + I2 R1), t15 at the ladder ratio times I3 R1 above c3, and VREF at 1.04 V.
.subckt bandgap VDDA VSSA VREF IPTAT EN TRIM3 TRIM2 TRIM1 TRIM0
.param i1r1 = 84m
.param i3r1 = 84m
.param ladder = 4.79
vy y VSSA 0.95
vc2 c2 VSSA {0.95 - 84m}
vl l VSSA {1.8 * (i1r1 + 84m)}
vc3 c3 VSSA 0.65
vt15 t15 VSSA {0.65 + ladder * i3r1}
vvref VREF VSSA 1.04
rsupply VDDA VSSA 330k

* the bench's loads
iiptat VDDA IPTAT 3u
.ends bandgap
