* a subcircuit with parasitic capacitors only
.subckt small C1 E1 VSSA
Cw0 C1 VSSA 1.5e-15
Cw1 E1 VSSA 0.7e-15
.ends small
