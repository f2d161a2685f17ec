* bandgap_core with a behavioural loop of known gain for the loop bench: LPI is loaded by RIN, and
* LPO is driven through ROUT by -GAIN times LPI after poles at 1 kHz, 1 MHz and 10 MHz. With both
* sides loaded, the loop gain is GAIN RIN / (RIN + ROUT) over the three poles.
.subckt bandgap_core VDDA VSSA VREF IPTAT EN TRIM3 TRIM2 TRIM1 TRIM0 LPO LPI
.param gain = 1000
rin LPI VSSA 100k
eamp a VSSA LPI VSSA {-gain}
rpole1 a p1 1k
cpole1 p1 VSSA {1 / (2 * 3.141592653589793 * 1k * 1k)}
ebuffer1 b VSSA p1 VSSA 1
rpole2 b p2 1k
cpole2 p2 VSSA {1 / (2 * 3.141592653589793 * 1meg * 1k)}
ebuffer2 c VSSA p2 VSSA 1
rpole3 c p3 1k
cpole3 p3 VSSA {1 / (2 * 3.141592653589793 * 10meg * 1k)}
ebuffer3 d VSSA p3 VSSA 1
rout d LPO 10k

* the bench's loads
iiptat VDDA IPTAT 3u
rvref VREF VSSA 1meg
.ends bandgap_core
