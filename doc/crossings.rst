Crossings of the ranges
=======================

The specification's corners hold process, supply, temperature and passives together (tt, ss_cold and ff_hot). The crossings below pull them apart, so that each block is also seen where its weakest device and its weakest passive do not coincide with the corner it was sized at. They run outside CI with ``make crossings``, which runs each block's shortest bench through signoff/crossings/crossings.toml and writes the table below from signoff's own row lines.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Passives
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

The benches are bias, cmp_noise, cmp_delay, sampler, sampler_thd, cdac_steps and power. The comparator core and the bias are simulated from their extracted netlists in every bench. A value marked schematic comes from a deck that also holds a block that is not drawn (the sampler, the array or the latch instances of the noise estimate), and one marked drawn blocks extracted from a deck that holds only drawn blocks and the bench.

Results
-------

The included table comes from one run of ``make crossings`` on the design of the previous release, before the sampler became a T and before the comparator's reset from each decision. It was not generated again for this release. Instead, the benches of the changed blocks were run at each crossing on this design with ``signoff sim signoff/crossings/crossings.toml BENCH --corner CROSSING --samples 0``. Their figures follow, with the comparator core and the bias extracted and the sampler and array as schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_hot
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - comparator_delay, at most 25 ns
     - 27.3 ns (missed)
     - 18.6 ns
     - 20.8 ns
     - 15.5 ns
   * - preamp_settling, at most 5 ns
     - 5.35 ns (missed)
     - 4.30 ns
     - 3.87 ns
     - 8.62 ns (missed)
   * - noise_low_noise_mode, at most 200 uV rms
     - 191.3 uV
     - 188.5 uV
     - 175.8 uV
     - 167.3 uV
   * - bias_startup, at most 120 ns
     - 87.7 ns
     - 55.4 ns
     - 80.5 ns
     - 43.8 ns
   * - tail_settling_d1, at most 5%
     - 0.57%
     - 0.40%
     - 0.30%
     - 0.66%
   * - sampler_on_resistance, at most 200 ohm
     - 184.9 ohm
     - 148.1 ohm
     - 182.8 ohm
     - 108.4 ohm
   * - sampler_flatness, at most 60 ohm
     - 34.1 ohm
     - 15.9 ohm
     - 44.5 ohm
     - 6.5 ohm
   * - hold_droop in a conversion, at most 0.25 LSB
     - 0.046 LSB
     - 0.195 LSB
     - 0.040 LSB
     - 0.159 LSB
   * - sampler_distortion, at most -66 dB
     - -79.8 dB
     - -75.7 dB
     - -79.5 dB
     - -80.9 dB

gain_match, cm_match, preamp_gain and tail_settling_d7 were met at every crossing. cdac_steps and power were not run again at the crossings.

Table of the previous release
-----------------------------

.. include:: crossings_table.rst

Cases that miss a row
---------------------

Each miss is listed in signoff/pending with its reason.

- comparator_delay at ss_hot: a 1 mV LP decision after a full-scale one takes longer than the 25 ns row at ss and 1.08 V when hot, because the preamplifier's LP time constant is over its 5 ns row there and the reset now also holds the preamplifier for about 14 ns after the rising edge. Both follow from the output and drain wiring of the drawn core (doc/failures.rst, preamplifier time constant on the drawn core).
- preamp_settling at ss_hot and ff_hot_wcs, as above, with the high wcs load resistors at ff_hot_wcs. The 1 mV decision after a -450 mV one that came out wrong at ff_hot_wcs in the previous release now decides in 15.5 ns.
- dac_common_mode at ss_cold_bcs in the previous release's table: the nonlinear input charge of the comparator's pair, as at tt and ss_cold. It was not run again.
