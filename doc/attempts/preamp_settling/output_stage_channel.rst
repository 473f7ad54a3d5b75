preamp_settling, attempt: output stage in its own channel
=========================================================

Row: preamp_settling, cmp_noise.tau_lp_ns at most 5 ns at every corner.

Change: the drawn comparator core was rearranged so that one output stage holds every device on the preamplifier's outputs, wired in a channel of its own (layout/comparator.py).

Run: cmp_noise on the extracted core at ss_cold.

Figure: 7.46 fF of wiring on each output, and tau_lp_ns 6.41 ns at ss_cold on the extracted core, against 4.16 ns on the schematic.

Why it was not kept: the wiring did not fall. The 24.5 um output track is only about 2 fF; the rest lies in the devices on the outputs (cascode drain to source 1.0 fF, capacitor terminal to its bottom plate 0.77 fF, latch pair 0.7 fF, switches 0.7 fF) and in the LN capacitor's bottom node, so about 6 fF is the floor with these devices. Each fF adds about 0.27 ns at ss_cold.

Recorded in doc/failures.rst, "Preamplifier time constant on the drawn core".
