preamp_settling, attempt: wider tail units and shorter loads
============================================================

Row: preamp_settling, cmp_noise.tau_lp_ns at most 5 ns at every corner.

Change: more LP current at the same gain, with the tail units made wider and the LP loads shorter (cells/preamp.spice). Neither size was kept.

Runs: the schematic with the drawn wiring estimated (7.5 fF on each output, 20 fF on the drains); tau_lp_ns, the gain and gain_match from cmp_noise, bias_startup from the bias bench.

Figures:

- tail units 1.25 times wider and loads 0.8 times as long: tau_lp_ns 5.16 ns at ss_cold, with the LP gain down to 5.08;
- tail units 1.375 times wider and loads 0.77 times as long: tau_lp_ns 4.90 ns at ss_cold, but gain_match 5.65% at ff_hot and bias_startup 107 ns at ss_cold, both over their rows.

Why it was not kept: the faster size missed gain_match and bias_startup, and the slower one missed 5 ns. A faster LP stage needs more current at the same gain without moving the pair out of weak inversion at ff_hot, which needs a bias current that is flatter over the corners, a change of the plan's bias.

Recorded in doc/failures.rst, "Preamplifier time constant on the drawn core".
