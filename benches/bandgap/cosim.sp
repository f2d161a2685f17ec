bandgap: the Verilog controller raises EN and READY against the bandgap from its power-down state

* CLOCK
* A digital oscillator places every rising edge exactly at (k + 0.5) periods. Through a bridge, a pulse source's edge
* came up to 32 ns late at a 0.5 us step (benches/studies/clock_edges.sh), which would move the edge that samples
* EN_REQ.
.param period = {1u / fclk_mhz}
vclock_control clock_control 0 0
aclock clock_control clk clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[{fclk_mhz * 1e6} {fclk_mhz * 1e6}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)

* SUPPLY, RESET, REQUEST AND CODE 8
* EN_REQ rises 10 ns after the fifth rising edge, so the sixth samples it and READY is due 78 periods minus 10 ns
* after EN_REQ, plus half the bridge's 10 ns rise.
.param request_at = {4.5 * period + 10n}
.csparam tstop = {request_at + 84 * period}
.csparam vdd_half = {vdd / 2}
.csparam clock_mhz = {fclk_mhz}
vdda vdda 0 {vdd}
vrst rst_n 0 pwl(0 0 {period / 4 - 0.5n} 0 {period / 4 + 0.5n} {vdd})
vreq en_req 0 pwl(0 0 {request_at - 0.5n} 0 {request_at + 0.5n} {vdd})
vtrim3 trim_in3 0 {vdd}
vtrim2 trim_in2 0 0
vtrim1 trim_in1 0 0
vtrim0 trim_in0 0 0

* CONTROLLER AND ITS BRIDGES AT VDDA LEVELS
* Outputs switch in 10 ns. With edge = 1n the transient stopped at the first clock edge with "Timestep too small"
* on the ladder's top, which floats while the block is off.
.param edge = 10n
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
.model to_vdda dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})
.model controller d_cosim simulation="$ROOT/build/cosim/bandgap_ctrl.so"
abridge_in [rst_n en_req trim_in3 trim_in2 trim_in1 trim_in0] [drst_n den_req dtrim_in3 dtrim_in2 dtrim_in1
+ dtrim_in0] to_logic
acontrol [clk drst_n den_req dtrim_in3 dtrim_in2 dtrim_in1 dtrim_in0] [den dready dtrim3 dtrim2 dtrim1 dtrim0]
+ controller
abridge_out [den dready dtrim3 dtrim2 dtrim1 dtrim0] [en_ctrl ready trim3_ctrl trim2_ctrl trim1_ctrl trim0_ctrl] to_vdda

* ENABLE AND CODE
* force = 1 holds EN high and the code at 8 for the reference operating point, and force = 0 hands both to the
* controller. The expressions go without braces, because with braced terms EN stayed at one level below VDDA
* whatever the controller drove.
.param force = 1
ben en 0 v=force * vdd + (1 - force) * v(en_ctrl)
btrim3 trim3 0 v=force * vdd + (1 - force) * v(trim3_ctrl)
btrim2 trim2 0 v=(1 - force) * v(trim2_ctrl)
btrim1 trim1 0 v=(1 - force) * v(trim1_ctrl)
btrim0 trim0 0 v=(1 - force) * v(trim0_ctrl)

* BLOCK AND LOADS
xdut vdda 0 vref iptat en trim3 trim2 trim1 trim0 bandgap
cload vref 0 5p
viptat iptat sink 0
xsink sink sink 0 0 sg13_hv_nmos w=8u l=10u ng=2

* TRANSIENT STEP CONTROL
* trtol=1, as in the startup bench, against "Timestep too small" in an HBT's self-heating at slow_cold 1.65 V.
.option trtol=1

.control
op
let vref_op = v(vref)
print vref_op

* FROM POWER-DOWN
alterparam force = 0
reset
tran 0.1u $&tstop 0 0.5u
meas tran request_time when v(en_req)=$&vdd_half rise=1
meas tran ready_at when v(ready)=$&vdd_half rise=1
meas tran vref_at_ready find v(vref) at=ready_at
let ready_time_us = 1e6 * (ready_at - request_time)
let ready_error_mv = 1000 * abs(vref_at_ready - op1.vref_op)
print ready_time_us
print ready_error_mv

* READY AGAINST THE HAND FIGURE
* A count that is one off moves READY by a whole period, which the 100 us limit cannot see at either clock.
let ready_late_periods = (ready_time_us - (78 / clock_mhz - 0.01)) * clock_mhz
print ready_late_periods

* SETTLING FROM POWER-DOWN
* From EN rising to the last time VREF leaves 10 mV of the operating point. The controller's count must cover it
* at the fastest clock.
let error = abs(v(vref) - op1.vref_op)
meas tran enabled_at when v(en)=$&vdd_half rise=1
meas tran settled_at when error=0.01 cross=last
let settle_us = 1e6 * (settled_at - enabled_at)
print settle_us
.endc
.end
