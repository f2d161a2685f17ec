bandgap: settling from both forced states against the unforced operating point

* SUPPLY, ENABLE AND CODE 8
vdda vdda 0 {vdd}
ven en 0 dc {vdd} pwl(0 {(1 - off) * vdd} 10n {vdd})
etrim3 trim3 0 vdda 0 1
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* BLOCK AND LOADS
xdut vdda 0 vref iptat en trim3 trim2 trim1 trim0 bandgap
cload vref 0 5p
viptat iptat sink 0
xsink sink sink 0 0 sg13_hv_nmos w=8u l=10u ng=2

* FORCED STATES
* off = 1: upper bus at VDDA and lower bus at 0 V; off = 0: the reverse. The operating point ignores .ic,
* and the transient's own initial point holds these nodes there and lets go at 0 s, since uic is not given.
* The amplifier's output goes with them (at VDDA the second stage is off). From off, EN also starts low and
* rises in 10 ns: with the tail off, the amplifier's inner nodes hang between off devices, and at slow_cold and
* 3.3 V ngspice found no initial point for them until the enable switches held them.
.param off = 1
.ic v(xdut.bus)={off * vdd} v(xdut.bn)={(1 - off) * vdd} v(xdut.o1)={off * vdd}

* TRANSIENT STEP CONTROL
* trtol=1: the default trtol stopped the run from off at slow_cold 1.65 V with "Timestep too small" in an HBT's
* self-heating (H14), and a tighter step keeps trapezoidal integration, which unlike gear does not damp ringing.
.option trtol=1

.control
op
let vref_op = v(vref)
print vref_op

* FROM OFF
* A VREF that is still outside 10 mV at the end reads the whole run as its settling time. Each settling
* time carries the late error, so that a failed operating point or measure leaves it undefined.
tran 0.1u 200u 0 0.5u
let error = abs(v(vref) - op1.vref_op)
meas tran off_start find v(vref) at=100u
meas tran off_end find v(vref) at=200u
meas tran off_worst max error from=100u to=200u
* The window's end readings enter the figure (the larger of two is (a + b + |a - b|) / 2), so a window past
* the run leaves it undefined. No name is assigned twice, since a failed let keeps the old value.
let off_early_error = abs(off_start - op1.vref_op)
let off_late_error = abs(off_end - op1.vref_op)
let off_window_error = (off_worst + off_early_error + abs(off_worst - off_early_error)) / 2
let off_error = (off_window_error + off_late_error + abs(off_window_error - off_late_error)) / 2
let off_error_mv = 1000 * off_error
print off_error_mv
if off_late_error < 0.01
  if vecmax(error) < 0.01
    let settle_off_us = 0 * off_late_error
  else
    meas tran off_settled when error=0.01 cross=last
    let settle_off_us = 1e6 * off_settled
  end
else
  let settle_off_us = 1e6 * time[length(time) - 1] + 0 * off_late_error
end
print settle_off_us

* FROM ON
alterparam off = 0
reset
tran 0.1u 200u 0 0.5u
let error = abs(v(vref) - op1.vref_op)
meas tran on_start find v(vref) at=100u
meas tran on_end find v(vref) at=200u
meas tran on_worst max error from=100u to=200u
let on_early_error = abs(on_start - op1.vref_op)
let on_late_error = abs(on_end - op1.vref_op)
let on_window_error = (on_worst + on_early_error + abs(on_worst - on_early_error)) / 2
let on_error = (on_window_error + on_late_error + abs(on_window_error - on_late_error)) / 2
let on_error_mv = 1000 * on_error
print on_error_mv
if on_late_error < 0.01
  if vecmax(error) < 0.01
    let settle_on_us = 0 * on_late_error
  else
    meas tran on_settled when error=0.01 cross=last
    let settle_on_us = 1e6 * on_settled
  end
else
  let settle_on_us = 1e6 * time[length(time) - 1] + 0 * on_late_error
end
print settle_on_us
.endc
.end
