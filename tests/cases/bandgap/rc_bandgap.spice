* bandgap with a behavioural start-up for the startup bench: VREF copies the upper bus, which relaxes to 1 V
* through 10 kohm and 1 nF (10 us). From a bus forced to VDDA the error is (VDDA - 1 V) exp(-t / 10 us), and
* from a bus forced to 0 V it is 1 V exp(-t / 10 us). bn and o1 are there for the bench to force, and EN is not used.
.subckt bandgap VDDA VSSA VREF IPTAT EN TRIM3 TRIM2 TRIM1 TRIM0
.param tau = 10u
vtarget target VSSA 1
rbus target bus 10k
cbus bus VSSA {tau / 10k}
evref VREF VSSA bus VSSA 1
rbn bn VSSA 1meg
ro1 o1 VSSA 1meg

* the bench's loads
iiptat VDDA IPTAT 3u
.ends bandgap
