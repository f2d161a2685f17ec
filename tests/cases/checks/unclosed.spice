* a subcircuit without its .ends
.subckt small C1 E1 VSSA
X0 VSSA VSSA VSSA VSSA npn13g2 nx=1
