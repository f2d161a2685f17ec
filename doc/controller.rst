Bandgap controller
==================

``rtl/bandgap_ctrl.v`` holds the enable sequencer and the 4-bit trim register of the bandgap. EN_REQ passes two flip-flops, and the second of them is EN itself, so EN rises on the second rising edge after the request is first sampled. A 7-bit counter then counts the rising edges while the request stays high and raises READY on the 76th edge after EN, the 78th counted from the first edge that samples EN_REQ. When the request falls, EN and READY fall together on the second edge after it is first sampled low, and the counter clears. The trim register loads TRIM_IN on every rising edge at which EN is low, including the edge at which EN rises, and holds its value while EN is high. An active-low asynchronous reset clears every flip-flop.

The block is 14 flip-flops. Verilator lints it clean with ``-Wall``.

Ports
-----

=============  =========  ==============  ==================================================================
port           direction  reset value     description
=============  =========  ==============  ==================================================================
CLK            input                      clock, 0.8 to 1.25 MHz
RST_N          input                      asynchronous reset, active low
EN_REQ         input                      enable request, asynchronous to CLK
TRIM_IN[3:0]   input                      trim code, loaded while EN is low
EN             output     0               bandgap enable (the second synchroniser stage)
READY          output     0               VREF has settled, 76 edges after EN
TRIM[3:0]      output     0000            trim code to the bandgap's TRIM3..TRIM0
=============  =========  ==============  ==================================================================

Timing
------

Edges are rising edges of CLK, counted from the first one that samples EN_REQ high (edge 1).

=============================================  ==================================================
event                                          edge
=============================================  ==================================================
EN rises                                       2
READY rises                                    78 (C = 76 counted edges plus L = 2)
EN_REQ first sampled low at edge k             EN and READY fall together at edge k + 1
request shorter than a period                  EN high for one cycle at most, READY stays low
TRIM loads TRIM_IN                             every edge at which EN is low before the edge
RST_N low                                      every output low at once, the count starts again
=============================================  ==================================================

TRIM_IN is not synchronised. It is meant as a static code, so it must be stable at the edge where EN rises. RST_N is released without a synchroniser too, so its release must not fall near a rising edge.

Clock range and ready count
---------------------------

READY is a cycle count while its promise is in microseconds, so the clock range is part of the controller's specification. With C = 76 counted edges and L = 2 edges of latency, READY rises 78 periods after the first sampling edge, and up to one period more after EN_REQ itself, depending on its phase. Two conditions fix C:

- C / f_max must cover the slowest settling of VREF to within 10 mV of its operating point, at every corner and at 1.65 and 3.3 V.
- (C + L + 1) / f_min must stay below the 100 us of sequencer_ready_time with margin, because the bridge delays come on top.

With 0.8 to 1.25 MHz, READY comes no earlier than 60.8 us after EN (76 periods at 1.25 MHz) and no later than 98.75 us after EN_REQ (79 periods at 0.8 MHz). VREF settles from power-down within 18.0 us after EN at worst (slow_cold, 1.65 V), as the cosim bench measures it (``settle_us`` below), so the count has 42.8 us of margin at the fast clock. The startup bench, which starts from the upper bus forced to VDDA, also reads 18.0 us there. A count of 80 at 0.8 MHz would give exactly 100 us before the latency and could never meet the limit (finding G1).

Testbench
---------

``tests/rtl/bandgap_ctrl_tb.v`` is a self-checking Icarus testbench, which ``make check`` runs before the unit tests (``make rtl-test``, after a Verilator lint). It ends with ``$fatal`` on the first mismatch, and make also fails when the run does not reach its last line. It checks:

- READY exactly at the 78th edge and low at the 77th, and EN from the second edge on, at 800 and 1250 ns periods, with READY 78 periods less 10 ns after a request raised 10 ns after an edge,
- EN and READY falling together two edges after the request falls,
- a request that falls at edge 40 (READY never rises),
- a request pulse of 0.6 periods across one edge (EN high for at most one cycle, READY never) and between two edges (nothing happens),
- reset at edge 50 with the request gone at its release (nothing rises afterwards), and a request held through a reset (the count starts again from the first edge after the release),
- TRIM following TRIM_IN while disabled, holding the code of the edge where EN rose while TRIM_IN changes, and loading again once EN has fallen.

``tests/test_rtl.py`` applies three deliberate test bugs to a copy of the RTL (``tests/cases/rtl/``): a count of 75, a count of 77 and a trim register that loads while enabled. The testbench must fail on each of them, and it does.

Cosim bench
-----------

``benches/bandgap/cosim.sp`` runs the bandgap with its 5 pF load and the controller in ``d_cosim``. ``make`` builds the controller's library with ngspice's ``vlnggen`` script (Verilator, then g++ without any ``-march`` option) into ``build/cosim/bandgap_ctrl.so``, which is never committed. The deck names it as ``$ROOT/build/cosim/bandgap_ctrl.so``, and the seeded driver writes the project's root in its place, as signoff does for its own decks.

- The clock is a digital oscillator at ``fclk_mhz`` with its rising edges at (k + 0.5) periods. A pulse source read through a bridge was tried first, but ngspice skipped the end of its 1 ns rise at some edges and took its next step up to 32 ns later. The study ``benches/studies/clock_edges.sh`` (``doc/studies/clock_edges.txt``) found 8 of 72, 16 of 90 and 12 of 112 such edges more than 1 ns late at 0.8, 1.0 and 1.25 MHz and a 0.5 us step, and none from the oscillator. A late edge would sample a request raised 10 ns after it, one period early.
- RST_N, EN_REQ and TRIM_IN are bench sources at VDDA levels, read through ``adc_bridge`` at VDDA / 2. EN, READY and TRIM[3:0] come out through ``dac_bridge`` from 0 V to VDDA in 10 ns. With 1 ns edges the transient stopped at the first edge with "Timestep too small" on t15, which floats while the block is powered down. The bridges belong to the bench, not to the block.
- Reset is released at a quarter period, and the trim code 8 is loaded at the first edge. EN_REQ rises 10 ns after the fifth rising edge.
- The deck first solves the operating point with EN high and code 8 forced by behavioural sources (the unforced operating point of the startup bench). It then hands EN and the code to the controller, and the transient starts from the power-down state.

The bench prints ``ready_time_us`` (EN_REQ to READY, both at VDDA / 2), ``ready_error_mv`` (VREF at READY against the operating point), ``ready_late_periods`` (ready_time_us less 78 periods and 10 ns, in periods) and ``settle_us`` (EN to the last time VREF leaves 10 mV of the operating point). The hand figure is 78 periods less 10 ns, 97.49 us at 0.8 MHz and 62.39 us at 1.25 MHz, before the bridge delays. The project's own row sequencer_ready_edge holds ``ready_late_periods`` within a quarter period at both clocks and both supplies, because a count one off moves READY by a whole period and the 100 us of sequencer_clock_time cannot see that at either clock (79 periods at 0.8 MHz are 98.75 us).

``tests/test_cosim_bench.py`` runs the same deck through the seeded driver on a stand-in block (VREF rising through 10 us of RC once EN is high, ``tests/cases/cosim/standin.spice``). There ``ready_time_us`` lies 6 ns after the hand figure at both clocks (the test allows 4 to 8 ns), ``ready_error_mv`` agrees within 2 % with 1040 mV times exp(-76 T / 10 us) (2.38 mV at 1.25 MHz), and ``settle_us`` within 1 % with 10 us times ln(104). Libraries built from the count-75 and count-77 patches read -1 and +1 periods late, a deck whose library does not load fails, and a request that never rises leaves no READY figure.

Results on the schematic
------------------------

The figures below come from the bandgap run (``doc/bandgap.rst``), on the schematic netlist. Rows without a clock in their ``at`` run at 1 MHz, the middle of the range.

===========  ======  =========  ==============  ==============  ==============  ===========
corner       VDDA    CLK (MHz)  READY (us)      error (mV)      late (periods)  settle (us)
===========  ======  =========  ==============  ==============  ==============  ===========
typical      1.65    0.8        97.496          0.00021         0.0048          10.79
typical      3.3     0.8        97.496          0.00019         0.0048          5.74
typical      3.3     1.0        77.996          0.00019         0.0060          5.74
typical      1.65    1.25       62.396          0.00021         0.0075          10.79
typical      3.3     1.25       62.396          0.00019         0.0075          5.74
slow_cold    1.65    0.8        97.496          0.00003         0.0048          18.01
slow_cold    3.3     0.8        97.496          0.00035         0.0048          8.47
slow_cold    1.65    1.0        77.996          0.00003         0.0060          18.00
slow_cold    1.65    1.25       62.396          0.00003         0.0075          18.01
slow_cold    3.3     1.25       62.396          0.00035         0.0075          8.48
fast_hot     1.65    0.8        97.496          0.04387         0.0048          9.98
fast_hot     3.3     0.8        97.496          0.00048         0.0048          6.94
fast_hot     1.65    1.0        77.996          0.04387         0.0060          9.97
fast_hot     1.65    1.25       62.396          0.04387         0.0075          9.97
fast_hot     3.3     1.25       62.396          0.00048         0.0075          6.94
===========  ======  =========  ==============  ==============  ==============  ===========

Against the limits:

- sequencer_ready_error and sequencer_clock_error: at most 0.044 mV against 10 mV, 9.956 mV of margin. The largest error is at fast_hot 1.65 V, where it is the same at both clocks, so VREF has settled there and the transient's end state lies 44 uV from the operating point, as the startup bench also shows at that corner.
- sequencer_ready_time: 77.996 us at 1 MHz against 100 us, 22.0 us of margin.
- sequencer_clock_time: at most 97.496 us (0.8 MHz) against 100 us, 2.504 us of margin. At the worst phase of EN_REQ, a full period before its sampling edge, READY would come 98.75 us after it plus the same 6 ns.
- sequencer_ready_edge (own row): at most 0.0075 periods late against a quarter period. READY lies 6 ns after the hand figure at every point (97.496 against 97.49 us and 62.396 against 62.39 us), 5 ns of it the bridge's half rise.

The fault ``ready_count_short`` sets the count to 10, so READY rises 9.6 us after the request at 1.25 MHz and 15.0 us at 0.8 MHz. In the bandgap run it fails the schematic item of sequencer_clock_error in 5 of its 12 runs, worst at slow_cold, 1.25 MHz and 1.65 V with 936 mV of error, where VREF is still rising from power-down. Until the layout lands, the rows and the fault are held on their schematic items, and the rows stay on ``signoff/pending``.
