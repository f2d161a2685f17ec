* Written by python -m pegref.blocks.bandgap.sizing (a full run, not --no-check); rerun it instead of editing this file.
* VREF at 27 C at code 6.7987, where the typical design at 3.3 V has zero slope over -40 to 125 C (VREF equal at both ends), linear between the two taps around it.
* The temp bench's trim search keeps the code nearest this voltage.
.param bandgap_trim_target_v = 1.04316366
.csparam bandgap_trim_target_v = {bandgap_trim_target_v}
