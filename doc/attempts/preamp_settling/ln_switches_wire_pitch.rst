preamp_settling, attempt: LN switches beside the reset switch and a wider wire pitch
===================================================================================

Row: preamp_settling, cmp_noise.tau_lp_ns at most 5 ns at every corner.

Change: the LN switches were placed beside the reset switch, and the wires were drawn at a wider pitch (layout/comparator.py). The LP loads were also tried in two 65 um segments instead of four 32 um ones.

Run: cmp_noise on the extracted core at ss_cold.

Figure: 7.47 fF of wiring on each output and tau_lp_ns 6.23 ns at ss_cold (kept); the two-segment loads gave 7.46 fF against 7.71 fF and about 6.4 ns. After the reset from each decision was added, the CI run of commit 5cca6db read 6.34 ns at ss_cold, 4.81 ns at tt and 5.03 ns at ff_hot.

Why it falls short: the arrangement removes wiring only, and about 6 fF an output is the floor of the devices on it, which leaves tau_lp_ns near 6 ns at ss_cold with the present LP current and load.

Recorded in doc/failures.rst, "Preamplifier time constant on the drawn core".
