* Written by python -m pegref.blocks.bandgap.sizing; rerun it instead of editing this file.
* Drawn resistance ratios of the rppd arrays, from the kit model's terms at res_typ and 27 C.
* R2 below tap 0
.param bandgap_r2_over_r1 = 4.4
.csparam bandgap_r2_over_r1 = {bandgap_r2_over_r1}
* one trim segment
.param bandgap_tap_over_r1 = 0.0259962671
.csparam bandgap_tap_over_r1 = {bandgap_tap_over_r1}
* R2 and 15 trim segments, up to t15
.param bandgap_ladder_over_r1 = 4.78994401
.csparam bandgap_ladder_over_r1 = {bandgap_ladder_over_r1}
* lift resistor
.param bandgap_rl_over_r1 = 2.4
.csparam bandgap_rl_over_r1 = {bandgap_rl_over_r1}
* beta-multiplier resistor
.param bandgap_rb_over_r1 = 3
.csparam bandgap_rb_over_r1 = {bandgap_rb_over_r1}
* nulling resistor
.param bandgap_rz_over_r1 = 4
.csparam bandgap_rz_over_r1 = {bandgap_rz_over_r1}
* rppd_narrow: its ladder below tap 0
.param narrow_rb_over_ra = 1
.csparam narrow_rb_over_ra = {narrow_rb_over_ra}
* rppd_narrow: one trim segment
.param narrow_tap_over_ra = 0.5
.csparam narrow_tap_over_ra = {narrow_tap_over_ra}
