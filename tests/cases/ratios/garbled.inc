* one value garbled
.param bandgap_r2_over_r1 = 4.4
.csparam bandgap_r2_over_r1 = {bandgap_r2_over_r1}
.param bandgap_tap_over_r1 = 0.02599.62671
.csparam bandgap_tap_over_r1 = {bandgap_tap_over_r1}
