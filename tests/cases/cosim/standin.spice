* the bandgap's ports with no kit models: VREF follows EN and the code through 10 us of RC
.subckt bandgap VDDA VSSA VREF IPTAT EN TRIM3 TRIM2 TRIM1 TRIM0
bdrive drive VSSA v=v(EN) / v(VDDA) * (1 + 0.005 * (8 * v(TRIM3) + 4 * v(TRIM2) + 2 * v(TRIM1) + v(TRIM0)) / v(VDDA))
rdrive drive VREF 2meg
riptat VDDA IPTAT 1meg
rx x VSSA 100k
rbn bn VSSA 100k
.ends bandgap

.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1
r1 d s 100k
.ends sg13_hv_nmos
