Bandgap controller
==================

``rtl/bandgap_ctrl.v`` will hold the power-down and enable sequencer and the 4-bit trim register of the bandgap. On EN_REQ it raises EN, waits a counted number of clock cycles and raises READY. The trim register loads from its input pins while the block is disabled. The RTL is not written yet (step 6), and its rows are on the pending list.

Clock range and ready count
---------------------------

READY is a cycle count while its promise is in microseconds, so the clock range is part of the controller's specification. The count C and the allowed clock range from f_min to f_max must meet both of these:

- READY must not come before VREF has settled within 10 mV of its operating point at every corner, so C / f_max is at least the worst settling time t_settle from the startup bench.
- READY must come by 100 us (sequencer_ready_time), so C / f_min is at most 100 us.

The range can therefore be no wider than f_max / f_min = 100 us / t_settle. We start from a clock of 0.8 to 1.25 MHz and C = 80, which gives READY from 64 to 100 us, so the bandgap must settle within 10 mV by 64 us at every corner and at 1.65 and 3.3 V. The range and the count are fixed in step 6 from the measured t_settle, and the datasheet will state them.

Benches
-------

The ``cosim`` bench runs the RTL through ``d_cosim`` against the extracted ``bandgap`` at both ends of the clock range, at 1.65 and 3.3 V, and prints ``ready_error_mv`` and ``ready_time_us`` for each. Until it does, the pending row ``pegref:spec:ready_clock_range`` stands.
