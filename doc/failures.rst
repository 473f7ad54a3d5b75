Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the schematic unless an entry says otherwise.

Conversion logic in co-simulation hung
--------------------------------------

ngspice ran at full load and never advanced once the logic's first control output above bit 31 changed. The co-simulation wrapper had one 35-bit output port, and ngspice's Icarus bridge hangs on a port wider than 32 bits (a two-bit port ran, and the same logic with a 32-bit port ran). The wrapper now has two output ports of 24 and 11 bits, so each stays within 32 bits.

Whole-converter runs too slow
-----------------------------

The power bench took 135 s of CPU for 4.3 us at tt. ngspice cuts the transient tolerance trtol to 1 whenever XSPICE devices are present, and the 0.5 ns maximum step set a floor of two points per nanosecond. Setting xtrtol=7 and a 2 ns maximum step cut the time by about a third, but the adc_dc run then stopped with a time step too small about 4.4 ns after a latch strobe, while the StrongARM regenerated with 2 ns steps (xtrtol=3 failed earlier still). The decks keep ngspice's trtol of 1 and the 2 ns maximum step, which ran the same record to 8.3 us without a stop. The adc_dc bench stays above the plan's 5 minutes of CPU, which is listed in signoff/pending.

Last code of a record lost
--------------------------

The first adc_dc run found 15 codes instead of 16, because the transient ended with the last valid pulse still high and a code is read only from a whole valid pulse. The transient now runs half a clock past the last code.

Bias leaked through its resistor in power-down
----------------------------------------------

The 8:1 NMOS stack leaked about 360 nA at ff_hot from the clamped vbp through the rhigh resistor. A switch now opens the resistor path in power-down, which brought the bias alone to 11.5 nA at ff_hot.

Start-up branch drew current while running
------------------------------------------

The start-up pull-up drew about 2.4 uA continuously. It is now gated from an arm node that is set once the core conducts and cleared only in power-down.

Bias start-up slow at ss_cold
-----------------------------

A 4 um by 1 um NMOS pair gave 78 ns at ss_cold because of the vbn capacitance. A 2 um by 0.5 um pair with the resistor retuned gives 67 ns.

Sampler leaked more with longer channels
----------------------------------------

At ff_hot an NMOS at zero gate voltage leaks 1.4 nA/um at L = 0.13 um but about 10 nA/um at 1 um, so a longer channel made hold droop worse. The switches stay at L = 0.13 um.

Wide single-finger PMOS switch
------------------------------

A PMOS wider than about 10 um with one finger showed its on-resistance rising with width at low overdrive. Fingers of 5 um fixed it.

Sampler gate opening order
--------------------------

Opening the outer and inner gates of the T-switch together left the outer gate's channel charge on the plate (2 mV of nonlinearity at tt). The inner gate now opens first, which cut it to 0.4 mV.

Array bit weights short by the plate edge
-----------------------------------------

One cap_cmim for each half left bit 8 about 8% short of its 256 squares, because the kit adds 40 aF/um of edge capacitance that does not scale with area. The array is now built of plates of up to eight squares, each sized to match the squares' area plus edge, and larger halves are made of eight-square plates.

Floating top plates at the operating point
------------------------------------------

With the hold switch off at t = 0 the top plates floated, gmin and source stepping failed, and ngspice fell back to a transient start without saying so. The array bench now starts in track.

Logic stepped twice a clock
---------------------------

To stop a time step too small that appeared just after latch strobes, the bridge into the logic was given thresholds at 30% and 70% of dvdd. Between them the bridge gives an unknown level, and Verilog counts both 0 to x and x to 1 as rising edges, so the control advanced twice on every clock and a conversion took seven clocks. The power bench still printed a plausible 16.5 uW. The bridge is back to one threshold at half of dvdd. The power and sleep benches now give no figure unless the logic is seen to run (a presented code, or the sampler held in track in power-down).

Sampler on-resistance at ss_cold
--------------------------------

The first sampler, a T of two transmission gates at L = 0.13 um, measured 4085 ohm at ss_cold against the plan's 200 ohm, because at 1.08 V and 0 C the NMOS and PMOS thresholds with body effect add up to nearly the supply around 0.55 V. The attempts, each measured with the sampler bench:

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold ron / range (ohm)
     - ff_hot droop (LSB)
   * - first cut
     - 4085 / 3992
     - 2.66
   * - outer PMOS bulk tied to its input
     - 3625 / 3532
     - 2.64
   * - and outer gate 80/160 um, inner 10/40 um
     - 2563 / 2480
     - 2.29
   * - inner gate shaped for droop (NMOS 1 um, PMOS 80 um)
     - 9671 / 9595
     - 0.37
   * - inner wells switched
     - 814 / 730
     - 1.96
   * - all wells switched, NMOS in isolbox p-wells, inner 10/24 um
     - 922 / 838
     - 2.39
   * - PMOS wells switched, NMOS on the substrate (kept)
     - 1474 / 1390
     - 2.40

A bulk tied straight to the input forward-biased the middle-node junction by 0.45 V in hold, so the wells are switched to the input side while tracking and to their rail in hold. The version with isolbox p-wells gave the lowest on-resistance, but the whole converter then found no operating point, so the NMOS switches stay on the substrate. The 200 ohm and 0.25 LSB figures stay unmet. At ff_hot the plate-side NMOS leaks about 1.4 nA per um of width at zero gate voltage, so 0.25 LSB of droop allows under 1 um of it, which leaves at least about 3 kohm at ss_cold. Meeting both needs a plan change (a constant-gate-voltage switch for on-resistance, and a raised hold common mode or a negative gate drive for droop), which has to pass its own review.

LN gain fell with a narrow input pair
-------------------------------------

With a 12 um pair the LN gain fell 15% below LP, because the pair entered moderate inversion at three times the current. The pair is now 24 um with grounded-gate cascodes that keep its drain capacitance off the outputs, and the LN load section is set 15% high.

LP time constant too long
-------------------------

The wide pair's gate-drain and drain capacitance sat on the outputs and gave 4.9 to 5.9 ns at tt. The cascodes brought it to 3.8 ns at tt. It is still 5.04 ns at ss_cold, over the 5 ns row, because the load resistor was kept for gain margin.

Wrong second decision at ss_cold
--------------------------------

After a 450 mV first decision the idle side's cascode source collapsed to 0.1 V, and a 48 um pair's drain took about 30 ns to recharge, so D2 was wrong at ss_cold. The pair went to 24 um and a small keep-alive current (1 um by 8 um from vbp, off with en) now feeds each pair drain. A 2 um keep-alive slowed the bias start-up at ss_cold to 110 ns.

Latch hysteresis
----------------

A NOR SR latch loaded the StrongARM outputs unequally depending on the held decision. Equal buffers and a NAND SR latch replaced it.

Latch too noisy
---------------

A strong-tail StrongARM gave 600 to 900 uV at the latch input, 90 to 150 uV at the comparator input. A weak tail with 73 fF integration capacitors brought it to 210 to 295 uV.

Latch decisions near threshold in simulation
--------------------------------------------

With the default charge tolerance, time steps of 1 to 11 ns crossed a regeneration time constant of about 0.2 ns, and Gear damped the growth, gave wrong decisions or stopped with a time step too small. The comparator benches set chgtol=1e-16. The latch's output buffers also switched at 0.58 V, close to the 0.45 V where the latch hovers, so the SR latch saw two middle levels; skewed buffers fixed it, and the 30-sample offset run then had no failed sample against 2 of 30 before.

Mode shift from resistor mismatch
---------------------------------

The rhigh load mismatch changes weight between the modes and gave 0.22 mV sigma of shift. Larger LP and LN resistors brought it to 0.16 mV sigma at the DC point.

Noise integral read as a variance
---------------------------------

ngspice's onoise_total is an rms voltage unless sqrnoise is set. The noise bench integrates the spectrum itself.

Converter gain over 5% at ff_hot
--------------------------------

adc_dc at ff_hot gave a least-squares gain 5.13% high (4.62% at tt), so the row takes the error against the ideal transfer and reads 23.5 LSB. The top plates carry about 5% of parasitic from the sampler's plate-side switches, the comparator's input pair and the estimated wires, and at ff_hot the array's capacitors are 10% low while the junctions are not. This is open in signoff/pending until the plate-side parasitic is cut.
