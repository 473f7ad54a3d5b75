Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each finding below was shown on a concrete case. The table gives the case, its severity, the fix taken into the plan and the bench or row that now covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One set of preamplifier loads for a 10x current step. At 2 uA a side, a gain of 5 needs about 85 kohm, and 20 uA through it needs 1.7 V, above avdd. With transistor loads the gain moves by 2 to 3 times, so the latch offset referred to the input moves with the mode.
     - serious
     - LN current at most 3 times LP, with a load section that is switched in with it. Gain within 5% and output common mode within 20 mV of LP. LN noise is lowered by added load capacitance.
     - cmp_noise prints gain_lp, gain_ln, gain_match_pct and cm_shift_mv at every corner, held by the project rows preamp_gain, gain_match and cm_match. Row mode_shift.
   * - R2
     - The start-up injector of the bias conducts in power-down, because the clamp holds the bias in its zero-current state. An injector strong enough for 120 ns at ss_cold draws 3 to 4 uA at ff_hot.
     - serious
     - The start-up branch is switched off by bias_en, and its sense node is held in the running state in power-down.
     - sleep bench at ff_hot (row powerdown_current, 0.24 uA). bias bench from the clamped state (row bias_startup). The planted fault bias_startup removes the switch, draws 6.1 uA at ff_hot and fails powerdown_current.
   * - R3
     - A model that takes the top-plate parasitic from the array alone misses the sampler's junctions and the input pair's gate (20 to 40 fF), so model and transistors differ by 2 to 6 LSB.
     - serious
     - The model takes bit steps and the sampled value against input from a transient of the assembled front end at its corner and sample.
     - The model bench's front-end transient (model_front_end.sp). Rows model_agreement_mean and model_agreement_max.
   * - R4
     - The LN noise formula leaves out the load noise and the hot corner. 180 uV at tt becomes 205 to 270 uV at ff_hot.
     - serious
     - C_L is sized at ff_hot from 2kT(1+gamma A)/(A^2 C_L).
     - Row noise_low_noise_mode at every corner.
   * - R5
     - A 1 um2 pair at L = 0.13 um going from 2 to 20 uA a side shifts the offset by 0.41 mV sigma through its inversion level, and the latch common mode moves by about 80 mV.
     - serious
     - Current ratio at most 3, pair L at least 0.3 um, latch common mode in the budget, shift measured through the real sequence.
     - Row mode_shift. cmp_offset bisects through the c1 to c9 sequence.
   * - R6
     - Single conversions against an end-point line show up to 0.96 LSB of error on a perfect converter, so the 1 LSB row passes or fails by where the levels fall.
     - serious
     - Each level is converted a quarter LSB either side of a code centre, and the mean code is compared with a least-squares line.
     - Rows conversion_typical and conversion (adc_dc). tests/test_dc_levels.py.
   * - R7
     - Ceilings of 10 minutes a whole-circuit run and 2 minutes a model sample, with the model fault's 30 samples, give 250 to 300 CPU-minutes.
     - minor
     - Ceilings of 5, 10 and 1 minutes, both bisections in one run, the model fault counted.
     - .ci/run prints its duration. adc_dc (7.0 to 7.7 CPU-minutes a corner) and a cmp_offset sample (47 to 58 CPU-seconds on a quiet machine) are listed in signoff/pending.
   * - R8
     - The tail switch kicks vbp on every en and ln edge, which a bench with idle tails never sees.
     - minor
     - The bias bench toggles en and ln as in a conversion and prints the tail current error at the D1 and D7 strobes.
     - bias bench, project rows tail_settling_d1 and tail_settling_d7.
   * - R9
     - Comparator and model benches without the bias would take vbp from an ideal source.
     - minor
     - Every comparator bench includes the bias block.
     - cmp_noise, cmp_offset and cmp_delay netlists.
   * - R10
     - Code 512 was stated as zero input, which is a code edge, so a level at 0 V flips on any offset.
     - minor
     - Code 512 covers 0 to +1 LSB. Test levels sit at code centres.
     - adc_dc levels.
   * - R11
     - A 1.14 um square cap_cmim is under the 1.30 um2 minimum, and one cap_cmim may not exceed 5625 um2.
     - minor
     - 1.15 um half-unit, since grown to 1.6 um for the range (F2, F9). Decoupling split into four 45 um squares.
     - cdac netlist. DRC once the array is drawn.
   * - R12
     - The latch's clock inverter toggles from avdd in power-down (about 0.2 uA).
     - minor
     - The strobe gate comes ahead of any inverter.
     - sleep bench at tt (stretch row powerdown_current_stretch).
   * - R13
     - 1 um2 NMOS loads add about 4 mV sigma of offset through their gm ratio, giving 15.1 mV at 3 sigma.
     - minor
     - Loads of at least 4 um2 and an offset budget that counts pair, loads and latch.
     - Row offset.
   * - R14
     - Capacitor-mismatch DNL is 0.14 LSB sigma at mid-code, not 0.1.
     - minor
     - Budget restated.
     - Row dnl (model, not built yet).

Second review
-------------

A second reading of the plan found three cases. Each is entered here with its state.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Preamplifier memory between LP decisions. With gain 5 and an 8 ns time constant at ss_cold, D1 overdrives the outputs to about 300 mV, and 33 ns later 5 mV remain (0.56 LSB at the input), which moves the code edges at 767/768 and 256 in opposite directions. The model sees only static offset.
     - serious
     - The LP time constant is held to 5 ns at every corner by a project row. It is 5.04 ns at ss_cold, and a scratch waveform of the delay bench showed about 0.44 mV (0.25 LSB) left at the input at the D2 strobe after a -449 mV D1, with D2 still correct at 1 mV. The model must take its LP thresholds from a transient in which the previous decision overdrives the preamplifier.
     - cmp_noise prints tau_lp_ns, held by the project row preamp_settling. It is 6.23 ns at ss_cold on the extracted core and listed in signoff/pending with the model part. cmp_delay checks a 1 mV decision after a -450 mV one at every corner.
   * - S2
     - The .noise estimate leaves out the StrongARM's own noise, because at a DC point the latch is either reset or regenerated. A small latch adds about 140 uV referred to the input.
     - serious
     - The latch noise is estimated by .noise on the latch held balanced in its integration phase, divided by the preamplifier gain and added in rms to ln_uv and lp_uv. A weak latch tail with 73 fF integration capacitors keeps the latch at 49 uV referred to the input at ff_hot, and the total is 187 uV.
     - cmp_noise, row noise_low_noise_mode.
   * - S3
     - Sampler leakage during the 750 ns hold. A wide switch at ff_hot leaks toward an input side that has moved near a rail, about 1 LSB with a near-Nyquist sine, which neither the budget nor the model holds.
     - serious
     - Budgeted at 0.25 LSB of droop in a conversion at ff_hot. Each side is now a T clamped to vref in hold (F17, F24). The model applies the measured droop rate at each decision.
     - sampler bench prints droop_lsb in a conversion, held by the project row hold_droop at every corner, and static_droop_lsb without a row. The model's droop table.

Review of the first cut
-----------------------

The first cut of the whole converter was read as netlists and waveforms, run on a clean clone and measured outside CI with the sampler alone and with DC levels that no bench had used. The changed plan was then read again by a reviewer who had no part in it, working cases through the changed parts with single-device operating points, one timing run of the first-cut sampler and a Monte Carlo of cap_cmim mismatch. Findings F1 to F7 come from the first reading and F8 to F16 from the second.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The plain transmission gates distort while tracking. With a -0.5 dBFS, 496 kHz sine from 500 ohm sources into 2.2 pF, the held difference had a THD of -52.6 dB at ss_cold (-72.4 dB at tt), against about -60 dB that the 57 dB SNDR row leaves for distortion. Widening the gates five times would put over 8% of parasitic on the plates.
     - serious
     - Each side is a transmission gate whose NMOS gate is bootstrapped to a constant gate-source voltage near avdd, with a cascoded discharge path. Tracking distortion is held to -66 dB at every corner.
     - sampler_thd bench, project row sampler_distortion at every corner.
   * - F2
     - The full-scale range is short. The plates carried 4.6 to 5.1% of parasitic, so adc_dc at ff_hot rejected its fitted line (gain 5.13% high) and conversion failed at 23.5 LSB, and a level of -0.870 V converted to code 0 at tt.
     - serious
     - The plate parasitic is held to 3% of a side's array at every corner, which sizes the array. adc_dc prints the least-squares gain error.
     - adc_dc prints gain_error_pct, held by the project row gain_error at every corner. Row conversion at every corner.
   * - F3
     - The plain gates' channel charge follows the input, so at +0.301 V the held difference jumped by 1.2 mV (0.7 LSB) at the sampling edge at tt.
     - minor
     - The bootstrapped NMOS has a nearly input-independent channel charge. The model takes the sampled value against input from the assembled front end.
     - Rows conversion, model_agreement_mean and model_agreement_max. The model takes the held value against input from its front-end transient.
   * - F4
     - The offset bisection searched only +-16 mV, so a sample with a large offset gave no figure instead of a value.
     - minor
     - The search covers at least +-48 mV.
     - cmp_offset.
   * - F5
     - adc_dc took 9.4 CPU-minutes and a cmp_offset sample 100 s, against ceilings of 5 minutes and 1 minute, and CI already took 11 minutes before the layout and the model.
     - minor
     - Ceilings kept. CI stays within 20 minutes once the layout lands.
     - .ci/run prints its duration. Runs over their ceilings are listed in signoff/pending.
   * - F6
     - The hold droop bench holds a plate at 0 V for 750 ns, while in a conversion the plate leaves its sampled level at the first DAC move 71 ns later, so the bench overstates droop about ten times.
     - minor
     - Superseded by F17. Droop is judged in a conversion, and the static figure is printed without a row.
     - Project row hold_droop (droop in a conversion). sampler bench prints static_droop_lsb.
   * - F7
     - The common-mode sense resistors of the sampler load the 500 ohm source, a 0.1% gain loss and a DC input current.
     - minor
     - The bootstrapped sampler has no common-mode resistors.
     - sampler netlist.
   * - F8
     - The first sample after power-up or a long sleep had no charged bootstrap, because the logic held sample high through power-down. In the wake bench at ss_cold the first code came out about 165 LSB high, and the next valid code arrived 2.07 us after the release.
     - serious
     - In power-down the sampler holds (sample low), so the bootstrap capacitors charge from power-up and stay charged. The first conversion after a release tracks in c1 alone.
     - Row wake_up at every corner, from power-up with pd high. sleep bench with sample low. Logic testbench.
   * - F9
     - The 2.5% plate-parasitic budget could not close, because the estimated wires alone are 40 fF, the sampler's plate side 20 to 25 fF and the input pair about 28 fF.
     - serious
     - Cp is written as a sum and held to 3% of a side at every corner. The array grows accordingly.
     - Project row gain_error at every corner. cdac_steps prints plate_parasitic_pct.
   * - F10
     - The on-resistance rows came from a DC sweep, in which a bootstrap capacitor holds no charge, so a working design would read 2.8 kohm at ss_cold.
     - serious
     - On-resistance is measured in transient at about ten input levels, each in a real track window after a hold.
     - Project rows sampler_on_resistance and sampler_flatness.
   * - F11
     - hold_droop and on-resistance cannot both be met by one NMOS on the substrate. The plate-side NMOS at zero gate voltage leaks 0.92 nA/um at ff_hot, while 200 ohm at 0 V needs at least 4.8 um.
     - minor
     - hold_droop is kept unchanged and listed with its analysis while it stays out of reach. The droop up to the first DAC move goes to the model.
     - Project row hold_droop.
   * - F12
     - A 1% row on bit steps over 10 mismatch samples fails about 92% of seed sets, although the worst step in LSB has only 0.067 LSB sigma.
     - minor
     - The 1% row stays at the corners without mismatch. Mismatch samples are judged in LSB.
     - Project rows dac_ratio (corners) and dac_mismatch (10 samples at tt, 0.5 LSB).
   * - F13
     - Two budgets were given for sampling nonlinearity (200 uV in the noise sum, 300 uV for the sampler).
     - minor
     - One figure, 300 uV. The noise sum becomes 674 uV and 59.0 dB.
     - Noise budget of the plan.
   * - F14
     - A T whose outer gate stays plain ranges over 157 ohm at ss_cold on its own.
     - minor
     - The T is gone. Each side is one bootstrapped gate.
     - Project rows sampler_on_resistance and sampler_flatness.
   * - F15
     - The crossings left out ss at 1.08 V and 85 C, where the bootstrapped NMOS is weakest (6 to 9% more resistance than ss_cold).
     - minor
     - Added to the crossings.
     - make crossings, doc/crossings.rst.
   * - F16
     - A distortion record of 32 phases with real 1 us periods takes 100 to 150 CPU-seconds, over the 1-minute ceiling.
     - minor
     - 143 ns tracks with holds of about 60 ns at about 460 kHz, and 16 phases since F26.
     - sampler_thd bench time, listed in signoff/pending while it is over the minute.

Review of the corners and the drawn core
----------------------------------------

The second landing was read as netlists, layout picture, pending list and crossings, run on a clean clone with an empty HOME, and measured outside CI with DC levels near both ends of the range and a near-Nyquist sine converted on transistors at three corners. The changed plan was then read by one more reviewer, who bisected the drawn comparator's memory and took the switch leakage from single-device operating points. Findings F17 to F21 come from the first reading and F22 to F26 from the second.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F17
     - In hold the sampling NMOS leaks at zero gate-source voltage whenever its input side is near avss, whatever the plate does. At ff_hot, DC levels of -874.5 and +874.1 mV converted about 1 LSB beyond the line through the inner levels.
     - serious
     - Each side is a T whose middle node is clamped to vref in hold, so the plate-side NMOS has the plate as its source. Droop is judged in a conversion and the static figure is printed without a row.
     - sampler bench, project row hold_droop (droop in a conversion, 0.188 LSB at ff_hot) at every corner and at the crossings. The model's droop table.
   * - F18
     - The LP threshold after a +450 mV decision was -1.08 to -1.17 mV at ss_cold on the drawn core, so a -1 mV decision came out wrong. cmp_delay tested only the other order.
     - serious
     - The latch raises done from its decision to the end of its strobe. The preamplifier's reset closes on rst or done across the pair's drains and outputs, runs the LN configuration while closed and opens 7 to 13 ns after the rising edge (doc/failures.rst).
     - cmp_offset prints memory_mv, held by the project row comparator_memory at every corner (-0.0019 mV at tt, -0.0022 mV at ss_cold, 0.0001 mV at ff_hot). cmp_delay tests both orders (comparator_delay, 22.8 ns at ss_cold). The crossing ff_hot_wcs now decides in 15.5 ns.
   * - F19
     - A sine histogram with random phases has about 0.2 LSB of false DNL at 2^18 samples.
     - minor
     - The model's histogram is a coherent sine of 2^20 samples (10487 cycles).
     - Rows dnl and dnl_typical.
   * - F20
     - The mode shift's 3-sigma figure (-0.85 mV against 0.9) is an estimate from 30 samples whose sigma spreads about 13%.
     - minor
     - The preamplifier change was checked against a 3-sigma shift near 0.75 mV, the limit unchanged.
     - Row mode_shift, -0.70 to +0.75 mV at 3 sigma over 30 samples at tt.
   * - F21
     - adc_dc took 7.0 to 7.7 CPU-minutes, and saving only the written vectors did not change it.
     - no fault
     - None.
     - None.
   * - F22
     - An output reset alone left 0.61 mV of memory on the drawn core at ss_cold, because the idle pair drain recovers over about 34 ns.
     - serious
     - The reset also shorts the pair's drains, through two halves drawn as a mirrored pair.
     - Project row comparator_memory at every corner.
   * - F23
     - The model's decks cannot fit 45 CPU-s: the two-mode offset search alone took 47 to 58 CPU-s.
     - serious
     - The model runs one front-end transient, cmp_noise and cmp_offset as they are. A run took 246 to 361 CPU-s before its front end grew by about 25 CPU-s to read the bit steps as a conversion moves them, over the 60 CPU-s that the plan set.
     - The model prints cpu_s. .ci/run prints its duration (6054 s in the CI run of commit 577d138). The overruns are listed in signoff/pending (model_cpu, ci_cpu).
   * - F24
     - A symmetric T cannot meet both on-resistance and droop, since 200 ohm at ss_cold needs about 11 um a switch and the droop before the first DAC move allows at most 11.2 um.
     - serious
     - Asymmetric T: plate-side NMOS 10 um in 1 um fingers, input-side NMOS 24 um, both bootstrapped.
     - Project rows sampler_on_resistance (176 ohm at ss_cold), sampler_flatness and hold_droop at every corner and at the crossings.
   * - F25
     - Half the difference of the two thresholds drops their sign-independent part, about 0.2 mV of LP edge shift at ss_cold.
     - minor
     - The model takes both thresholds after a full-scale decision and applies the one that matches the decision before.
     - Model parameters after_minus and after_plus. Rows dnl and sndr.
   * - F26
     - The sampler's distortion record took 31 to 36 CPU-s and grows with the T's second gate.
     - minor
     - The record is 16 phases, the shortest that keeps harmonics 2 to 7 on their own bins.
     - sampler_thd still takes 71 to 89 CPU-s on a loaded machine, listed in signoff/pending.

Review of the comparator's reset and the CI budget
--------------------------------------------------

The release with the model was measured outside the project (code edges around 768 in quarter-LSB steps, DC levels near both ends of the range, adc_dc at two crossings), and the changed plan, with the comparator's reset as built and a CPU budget, was read against the specification. A population run of the model at another seed than CI's added F32.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F27
     - A ceiling of 300 CPU-minutes cannot fit CI's 120 minutes on 2 cores, and the per-bench ceilings contradicted the listed means: five search transients of 22 to 37 CPU-s exceed a 1-minute offset sample, and a model run took 4 to 6 minutes against 2.
     - serious
     - The whole of CI at most 40% of the CPU of release 577d138 on the same host, with a budget by share. adc_dc holds the agreement, the offset search takes 6.57 (5 to 9) transients a sample, the model has decks of its own, and dac_mismatch reads the model's 30 samples.
     - make cpu (doc/cpu.csv, ratio 0.772). .ci/run prints its wall and CPU time (1868 s of wall time and 11200 CPU-s on 8 cores in the CI run of commit 4bc655a).
   * - F28
     - With the preamplifier's output after a full-scale decision at 0.7 of its value after a small one, the next LP threshold moves by S = (1/r - 1) times the latch offset, about 0.47 mV sigma, which neither comparator_memory nor mode_shift sees.
     - serious
     - cmp_offset prints S, the mean of the two thresholds after a full-scale decision less the LP offset.
     - Project rows on S: 3 sigma within 0.45 mV over 30 samples at tt (-0.10 to +0.10 mV in the CI run of commit 4bc655a), and within 0.45 mV at every corner without mismatch (-0.034 mV at ss_cold).
   * - F29
     - The offset search's probe read an LP gain of 3.8 to 5.3 at the strobe against 5.18 at DC, while the noise estimate referred the latch's noise through the DC gain.
     - serious
     - cmp_noise reads the gain at the strobe in each mode from one transient through real high phases and refers the latch's noise through it. The shortfall is settling: the reset opens 12.4 to 12.9 ns into the high phase, so the LP stage reaches 88% of its DC gain by the strobe where one pole would reach 97%, and the output common mode is still recovering.
     - Row noise_low_noise_mode (172.7 uV rms at ff_hot). cmp_noise prints the DC gain and the gain at the strobe.
   * - F30
     - The LN units' dump ran whenever the mode was LP, also with en low, so the comparator drew 6.28 uA at tt and 10.06 uA at ff_hot in c13 and c0.
     - minor
     - The dump is switched off with en.
     - Project row comparator_idle_current, at most 1 uA at every corner (0.19 uA at ff_hot). Row tail_settling_d1 (0.31% at ff_hot).
   * - F31
     - A relative tolerance of 1e-3 moved 3 of 16 adc_dc codes by one at tt, which a whole-converter deck at a looser setting would count against the model.
     - serious
     - adc_dc at tt keeps the reference setting. Elsewhere a looser setting stands only where every code and the plate difference before each decision stay within 0.05 LSB of the reference at all three corners.
     - A/B table in doc/failures.rst (Solver settings of the whole-converter decks).
   * - F32
     - 7 of 120 model runs at another seed gave no value: three offset searches stopped with a time step too small at ff_hot, and four front ends found no operating point at ss_cold.
     - serious
     - The front end takes its operating point with the comparator's reset closed, as c1 does, so the node between the halves of the drain short has a DC path. The offset search runs every transient with a 0.25 ns step ceiling and prints no figure when a transient stops early.
     - make population (117 of 120 runs of seed 7 gave values, every formerly failing draw among them. Three new stops at ss_cold are listed in signoff/pending).
