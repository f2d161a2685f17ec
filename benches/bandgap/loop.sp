bandgap_core: loop gain by Tian's probe between LPO and LPI

* SUPPLY, ENABLE AND CODE 8
vdda vdda 0 {vdd}
een en 0 vdda 0 1
etrim3 trim3 0 vdda 0 1
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* BLOCK AND LOADS
xdut vdda 0 vref iptat en trim3 trim2 trim1 trim0 lpo lpi bandgap_core
cload vref 0 5p
viptat iptat sink 0
xsink sink sink 0 0 sg13_hv_nmos w=8u l=10u ng=2

* PROBE
* The series source closes the loop at DC. The first ac run drives it, the second injects a current into LPO.
vprobe lpi lpo dc 0 ac 1
iprobe 0 lpo dc 0 ac 0

.control
* voltage injection: voltage loop gain
ac dec 20 10m 1g
let voltage_gain = -v(lpo) / v(lpi)

* current injection: current loop gain, LPO side over LPI side of the injected 1 A
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10m 1g
let current_gain = (1 + i(vprobe)) / (-i(vprobe))

* Middlebrook's combination of the two gives the loop gain with both sides loaded
let loop_gain = (ac1.voltage_gain * current_gain - 1) / (ac1.voltage_gain + current_gain + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let dc_gain_db = gain_db[0]
let dc_phase_deg = phase_deg[0]
print dc_gain_db
print dc_phase_deg

* The last fall through 0 dB is the crossover; a loop that never crosses leaves both measures undefined.
meas ac crossover_hz when gain_db=0 fall=last
meas ac crossover_phase_deg find phase_deg when gain_db=0 fall=last

* A loop gain of negative sign at low frequency is positive feedback, a latch with no margin to speak of.
if abs(dc_phase_deg) < 90
  let phase_margin_deg = 180 + crossover_phase_deg
  let ugf_khz = crossover_hz / 1000
  print phase_margin_deg
  print ugf_khz
else
  echo "the loop gain is negative at 10 mHz (positive feedback), so no phase margin is printed"
end

* gain margin where the phase first reaches -180 degrees, if it does by 1 GHz
if vecmin(phase_deg) < -180
  meas ac gain_margin_hz when phase_deg=-180 fall=1
  meas ac gain_at_180_db find gain_db when phase_deg=-180 fall=1
  let gain_margin_db = -gain_at_180_db
  print gain_margin_db
else
  echo "the phase stays above -180 degrees up to 1 GHz, so no gain margin is printed"
end
.endc
.end
