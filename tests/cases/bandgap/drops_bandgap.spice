* bandgap whose inner nets are held by sources, for the dcop bench's branch check: I2 R1 = 84 mV across
* y and c2, l at RL/R1 (I1 R1 + I2 R1), t15 at the ladder ratio times I3 R1 above c3. VREF is 1.04 V at
* VDDA = 3.3 V and follows VDDA by 1/1000 through a pole at 10 kHz, -60.043 dB at 1 kHz.
.subckt bandgap VDDA VSSA VREF IPTAT EN TRIM3 TRIM2 TRIM1 TRIM0
.param i1r1 = 84m
.param i3r1 = 84m
.param ladder = 4.79
vy y VSSA 0.95
vc2 c2 VSSA {0.95 - 84m}
vl l VSSA {bandgap_rl_over_r1 * (i1r1 + 84m)}
vc3 c3 VSSA 0.65
vt15 t15 VSSA {0.65 + ladder * i3r1}
eripple ripple VSSA VDDA VSSA 1m
rpole ripple pole 1k
cpole pole VSSA {1 / (2 * 3.141592653589793 * 10k * 1k)}
vbase base VSSA {1.04 - 3.3m}
evref VREF base pole VSSA 1
rsupply VDDA VSSA 330k

* the bench's loads
iiptat VDDA IPTAT 3u
.ends bandgap
