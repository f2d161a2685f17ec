Bandgap controller
==================

``rtl/bandgap_ctrl.v`` will hold the power-down and enable sequencer and the 4-bit trim register of the bandgap. On EN_REQ it raises EN, waits a counted number of clock cycles and raises READY. The trim register loads from its input pins while the block is disabled. The RTL is not written yet (step 6), and its rows are on the pending list.

Clock range and ready count
---------------------------

READY is a cycle count while its promise is in microseconds, so the clock range is part of the controller's specification. READY rises C counted cycles after EN_REQ, plus a fixed latency of L cycles for the synchroniser and the wait for the first clock edge. With a clock range from f_min to f_max, C and L must meet both of these:

- C / f_max must cover the slowest settling of VREF to within 10 mV of its operating point, at every corner and at 1.65 and 3.3 V, as the startup bench measures it.
- (C + L + 1) / f_min must stay below the 100 us of sequencer_ready_time with margin, because the d_cosim output delay comes on top.

We start from 0.8 to 1.25 MHz with C = 76 and L = 2. READY then comes no earlier than 61 us (76 cycles at 1.25 MHz) and no later than 99 us (79 cycles at 0.8 MHz), so VREF must settle within 10 mV by 60 us at every corner and at both supplies. A count of 80 at 0.8 MHz would give exactly 100 us before the latency and could never meet the limit. The range and the count are fixed in step 6 from the measured settling time, and the datasheet will state them.

Benches
-------

The ``cosim`` bench runs the RTL through ``d_cosim`` against the extracted ``bandgap``, takes its clock from the parameter ``fclk_mhz`` and prints ``ready_error_mv`` and ``ready_time_us``. The rows sequencer_clock_error and sequencer_clock_time run it at both ends of the clock range (0.8 and 1.25 MHz), at 1.65 and 3.3 V. Until the bench exists, both rows are pending as ``bandgap:spec:sequencer_clock_error`` and ``bandgap:spec:sequencer_clock_time``.
