clock edges: a pulse source read through adc_bridge against a digital oscillator, at the cosim bench's time step

* The pulse source is the first clock of the cosim bench. Both clocks start their rising edges at (k + 0.5) periods,
* and the script compares each digital edge with that time.
.param fclk_mhz = 1.0
.param vdd = 3.3
.param period = {1u / fclk_mhz}
vclock clock 0 pulse(0 {vdd} {period / 2 - 0.5n} 1n 1n {period / 2 - 1n} {period})
rload clock 0 1meg
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
abridge [clock] [pulse_edges] to_logic
vcontrol control 0 0
aoscillator control oscillator_edges oscillator
.model oscillator d_osc(cntl_array=[-1 1] freq_array=[{fclk_mhz * 1e6} {fclk_mhz * 1e6}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)

.control
tran 0.1u 90u 0 0.5u
eprint pulse_edges > pulse_edges.txt
eprint oscillator_edges > oscillator_edges.txt
.endc
.end
