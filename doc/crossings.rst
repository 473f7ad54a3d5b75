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

The figures come from one run of ``make crossings`` on the design of this release. Rows with samples are left out, and the rows that the specification sets at the typical corner alone (active_power) are shown as they come.

.. include:: crossings_table.rst

Cases that miss a row
---------------------

Each miss is listed in signoff/pending with its reason.

- comparator_delay at ss_hot: the drawn core's slowest decision, a 1 mV LP decision after a -450 mV one, takes longer than the 25 ns row at ss and 1.08 V when hot. The preamplifier's LP time constant is also over its 5 ns row there. Both follow from the output and drain wiring of the drawn core (doc/failures.rst, preamplifier time constant on the drawn core).
- preamp_settling at ss_hot, as above.
- dac_common_mode at ss_hot and ss_cold_bcs: the nonlinear input charge of the comparator's pair, as at tt and ss_cold.
- hold_droop at ff_hot_low and ff_hot_wcs: the plate-side NMOS leakage, as at ff_hot.
