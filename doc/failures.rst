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

Plain sampling gates replaced by bootstrapped gates
---------------------------------------------------

The plain transmission gates read 1474 ohm and 1390 ohm of range at ss_cold and distorted a near-Nyquist sine to -52.6 dB, because at 1.08 V and 0 C the NMOS and PMOS thresholds nearly add up to the supply. Each side is now one transmission gate whose NMOS gate is bootstrapped by a 440 fF capacitor, and the T with its common-mode resistors is gone. It reads 135 ohm with 31 ohm of range and -81.4 dB at ss_cold (sampler and sampler_thd benches, schematic).

Distortion from a slow gate discharge
-------------------------------------

The first bootstrapped cell, with a 1 um cascode over a 1 um discharge device, gave -71.5 dB at ss_cold, and 3 um over 0.5 um (to limit the cascode's drain-source voltage) gave -68.6 dB. A slow gate fall lets the input set the NMOS turn-off instant through the body effect. An 8 um cascode over a 4 um discharge device gives -82.8 dB.

Cascode overstress at the sampling edge
---------------------------------------

With equal 1 um devices the discharge cascode saw 1.68 V from drain to source at ff_hot for under 0.1 ns. The wider pair brings it to 1.48 V for 39 ps in all over the bench. Some excursion remains, because the bootstrap capacitor drains through its top switch until its top plate falls below avdd plus a threshold.

Bootstrap charge lost where track and track_b overlapped
--------------------------------------------------------

The discharge path fought the capacitor's top switch at the start of track. At ff_hot the gate-source voltage was 1.211 V, the capacitor's bottom plate went to -0.24 V and its steering PMOS saw 1.54 to 1.57 V for about 1 ns. track and track_b now come from a cross-coupled NOR pair that cannot overlap, and the bottom plate is released about 1 ns late, which gives 1.235 V, -0.13 V and 1.40 V for 72 ps.

Distortion bench over its CPU ceiling
-------------------------------------

With a 0.5 ns maximum step the 32-phase distortion record took 55 to 60 CPU-seconds at ss_cold. A 2 ns maximum step gives 31 to 36 s with the same figure (-81.39 against -81.36 dB).

First sample after power-up
---------------------------

The logic held the sampler in track through power-down, so the bootstrap capacitors were empty at the first sampling edge after power-up or a long sleep. The logic now holds the sampler in power-down and through the first c0 after a release, so the capacitors charge from power-up. wake reads 1.0675 us at ss_cold and at ff_hot.

Hold droop of the bootstrapped sampler
--------------------------------------

The plate-side NMOS leaks about 2 nA/um at ff_hot with its gate at avss whenever the plate or its input sits at 0 V. The 0.25 LSB limit allows about 2.2 nA over 750 ns on the plate, about 1.1 um of NMOS, which would read about 1 kohm at ss_cold. A clamp shields only a plate held above it, so a plate held at 0 V always sees a gate-source voltage of zero. The attempts, each with the sampler bench at ff_hot:

.. list-table::
   :header-rows: 1

   * - Attempt
     - droop_lsb
     - Other figures
   * - NMOS 8 um, PMOS 4 um (kept)
     - 1.76
     - 90 ohm at ff_hot, 135 ohm at ss_cold
   * - NMOS 4 um, PMOS 8 um
     - 0.72
     - 180 ohm with 58 ohm of range already at ff_hot
   * - two 16 um NMOS in series on one bootstrapped gate
     - 1.00
     - 124 ohm and 22.5 ohm of range at ss_cold, 12.9 fF on the plate, droop to the first DAC move 0.167 LSB against 0.152
   * - the same stack with its middle clamped to the input common mode
     - 2.12
     - 9 uV on a plate held at 0.45 V, 3.7 mV on a plate held at 0 V

In a conversion the plate leaves the rail at the first DAC move, and the droop up to then is 0.145 LSB at ff_hot, which the sampler bench prints as droop_first_move_lsb for the model. Meeting the 750 ns row needs a gate below avss in hold or a raised hold common mode. That is a change of the plan, and the first puts more than avdd across the oxide at ss_cold.

LN gain short at ff_hot
-----------------------

gain_match read 5.35% at ff_hot. The 1 um cascodes ran near triode at the LN current of 6.4 uA, and their output resistance fell to 0.82 Mohm, which cost 5.8% of the LN gain at ff_hot against 0.4% at ss_cold. The pair's gm/I also fell 13% from LP to LN at ff_hot. The gain change from LP to LN, with the cmp_noise bench:

.. list-table::
   :header-rows: 1

   * - Variant
     - ss_cold
     - tt
     - ff_hot
   * - first cut
     - +5.02%
     - +1.55%
     - -5.35%
   * - 2 um cascodes
     - +5.54%
     - +2.39%
     - -2.21%
   * - 4 um cascodes, two fingers
     - +5.90%
     - +2.92%
     - -1.00%
   * - 4 um cascodes with the LN section re-centred (kept)
     - +2.99%
     - +0.10%
     - -3.46%

The LN load is now about 8% above a third of the LP load instead of 15%, which also brought cm_match from 23.1 mV to 14.1 mV at ff_hot.

LP time constant set by the load resistor
-----------------------------------------

The kit places half of an rhigh's substrate capacitance on each terminal, so the 152 um by 1.1 um load put about 11 fF on each preamplifier output. With an ideal resistor in its place the LP time constant at ss_cold fell from 4.8 ns to 2.1 ns. Narrower loads are faster but match worse, and their mismatch is the main term of the mode shift:

.. list-table::
   :header-rows: 1

   * - LP load
     - tau_lp_ns at ss_cold
     - mode shift sigma of the preamplifier alone
   * - 1.1 um by 152 um
     - 4.83
     - 0.147 mV
   * - 0.95 um by 129.6 um (kept)
     - 4.16
     - 0.168 mV
   * - 0.8 um by 107.3 um
     - 3.57
     - 0.200 mV

The shift sigma was taken from an operating-point run over 30 seeds, not from cmp_offset. Tails of 3 um with two thirds of the loads reached 2.3 ns but gave a gain of 4.98 at ss_cold, a gain change of 6.3% and 207 uV of LN noise at ff_hot.

LN noise rose with the narrower loads
-------------------------------------

The loads' own capacitance was part of the LN band limit, so the 0.8 um loads with the old 5.3 um LN capacitors raised ln_uv at ff_hot from 184 uV to 195.5 uV. LN capacitors of 6.2 um bring it to 180.9 uV on the schematic.

Offset search never ended
-------------------------

In the first version of the new threshold search, a comparison written with a less-than sign inside ngspice's let was read as input redirection, so the loop ran 115 times. Comparisons in let and if now use lt, gt, le and ge.

Offset search over its CPU ceiling
----------------------------------

The bisection over +-16 mV took 100 to 105 s a sample in CI. The search now starts from the preamplifier's output difference at 0 V, steps outward to a decision on each side within +-48 mV and bisects to 20 uV, in 7 to 12 transients of about 5 CPU-seconds. A sample takes 47 to 58 CPU-seconds when the machine is quiet. Attempts that saved nothing: a looser charge tolerance (chgtol=1e-14 gave a wrong LP decision 10 uV from the threshold, and 1e-15 or 3e-16, trtol=40 and maxord=3 were no faster), other step schedules replayed on the 30 thresholds (8.9 to 10.2 runs), reading the threshold from the latch's early regeneration (its zero lies 0.03 to 0.15 mV from the real threshold) and a search that shares the latch offset between modes (9.4 runs).

Top plate loaded by a nonlinear comparator input
------------------------------------------------

With the real comparator in place of a fixed capacitor on the top plates, the array bench's common-mode move for the bit 8 step rose from 0.02 mV to 1.07 mV at tt, over the 1 mV row. The move grows with the square of the step (0.52 mV for bit 7, 0.21 mV for bit 6) and falls to 0.09 mV with the preamplifier off, so it comes from the input pair. When one gate moves down and the other up by 220 mV, the pair steers its whole tail current to one side and its common source follows, so the two gates draw unequal charge. The same nonlinearity shows as bit steps up to 0.24% off their binary share without mismatch, and as a gain that falls with the step size.

Whole-converter bench over its CPU ceiling
------------------------------------------

adc_dc takes 7.0 minutes of CPU at tt and 7.7 at ss_cold against the plan's 5 minutes. Of 81 s for three conversions, 72 s is device evaluation over 16,100 time points, a quarter of them rejected. Three changes were timed on those three conversions and then checked on all sixteen codes at tt:

.. list-table::
   :header-rows: 1

   * - Change
     - CPU, three conversions
     - Codes against the reference run
   * - reltol=1e-3
     - 49 s
     - three of sixteen codes moved by one
   * - itl4=40
     - 66 s, with the same time points
     - not run
   * - chgtol=1e-13 (abstol=1e-10 with it)
     - 39 s, 219 s for all sixteen
     - one code moved by one

The decks keep the project's options, because a looser voltage or charge tolerance moves codes by a quarter LSB or more, and a looser charge tolerance let the latch decide wrongly near its threshold in the comparator benches. The bench stays listed in signoff/pending.

Drawn core: grid, latch-up and well faults
------------------------------------------

The first drawing of the comparator core had 195 Metal2 width errors and about 30 via enclosure errors, because placement offsets half a cell off the 5 nm grid gave 0.195 um pads. Every offset and pin is now snapped to the grid. Taps only at the ends of device runs gave 26 to 29 LU.a and up to 11 LU.b errors, so an ntap1 or ptap1 now stands at least every 14 um. A well wider than 3 um grows its own nBuLay, and a tap's nBuLay poked out of it (NBL.a), so the well is kept 1 um around each tap's nBuLay. A 9 um gap left by a mirrored slot split one well run into islands without a tap, and LVS found eight PMOS bodies open. Each run now has one NWell.

Drawn core: wiring far above the estimate
-----------------------------------------

The schematic carried 2 fF of estimated wire on each preamplifier output and 5 fF on vbp. The first drawing, with every pair mirrored about one axis and all nets in one channel, put 50 to 74 fF on the latch and strobe nets and 29 fF on the outputs, and comparator_delay read 32.2 ns at ss_cold against 25 ns. Routing the cross-quad in a channel of its own and placing every device on the outputs in one row gave 28.0 ns, and routing the latch core in its own channel between the loads gave 21.2 ns. Removing the extracted capacitors of one net group at a time ranked the causes at the strobe: the pair drains, then the outputs, the LN nodes and the common source.

Drawn core: systematic offset and mode shift
--------------------------------------------

Simulated on that extraction without mismatch, the core showed a mode shift of 3.0 to 3.9 mV against 0.9 mV and an offset of -2.1 mV in LN and about -6 mV in LP. Switching nets coupled to one output only (outn to the latch's strobe_b 1.5 fF and to the preamplifier's rst_on 1.7 fF), because the devices on the axis had a gate contact at one end, nets left the latch block at one end, and the outputs ran in the main channel. A control edge that reaches one output only is a differential kick at the strobe, and its input-referred size changes with the mode. The core was redrawn with every device on the outputs in one output stage wired in its own channel, the LN loads as a mirrored pair, two gate contacts on each axis device and nets leaving a block at both ends. That version gave an offset of +0.9 to +1.3 mV and a shift of -0.3 to -0.6 mV, because strobe_b still coupled 1.96 fF to outb against 0.87 fF to outa. With strobe_b on the track between outa and outb, the offset is -0.03 to -0.28 mV and the shift 0.008 to 0.033 mV at the three corners (cmp_offset on the extracted core, no mismatch).

Wrong D2 decision on the drawn core at ss_cold
----------------------------------------------

On the symmetric core the 1 mV LP decision after a -450 mV one came out wrong at ss_cold, and cmp_delay printed no delay. The first drawing had passed only because its -6 mV LP offset helped that decision. The pair drains carry about 20 fF of wiring on the drawn core, and after the large decision the idle cascode's source recovered too slowly through the 1 um by 8 um keep-alive devices. A schematic with 20 fF on each drain and 7.5 fF on each output reproduced the wrong decision, and without the drain load it decided correctly. Keep-alive devices of 1.5 um by 6 um, about twice the current for about the same gate area, decide it correctly in 22.1 ns on the extracted core. They also take back most of the LN common-mode rise, so cm_match falls from 14.1 mV to 2.6 mV at ff_hot.

Preamplifier time constant on the drawn core
--------------------------------------------

preamp_settling reads 6.23 ns at ss_cold on the extracted core against 5 ns (4.16 ns on the schematic). Each fF on an output adds about 0.27 ns there, so the outputs would have to carry about 3 fF of wiring. The attempts:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Wiring on each output
     - tau_lp_ns at ss_cold
   * - output stage holding every device on the outputs, wired in its own channel
     - 7.46 fF
     - 6.41 (extracted)
   * - LP loads in two 65 um segments instead of four 32 um ones
     - 7.46 fF against 7.71 fF
     - about 6.4 (extracted)
   * - LN switches beside the reset switch and wider wire pitch (kept)
     - 7.47 fF
     - 6.23 (extracted)
   * - tail units 1.25 times wider, loads 0.8 times as long
     - 7.5 fF and 20 fF on the drains, estimated on the schematic
     - 5.16, with the LP gain down to 5.08
   * - tail units 1.375 times wider, loads 0.77 times as long
     - the same estimate
     - 4.90, but gain_match 5.65% at ff_hot and bias_startup 107 ns at ss_cold

The 24.5 um output track is only about 2 fF. The rest lies in the devices on the outputs (cascode drain to source 1.0 fF, capacitor terminal to its bottom plate 0.77 fF, latch pair 0.7 fF, switches 0.7 fF) and in the LN capacitor's bottom node, which adds through the capacitor in LP, so about 6 fF is the floor with these devices. A faster LP stage needs more current at the same gain without moving the pair out of weak inversion at ff_hot, which means a flatter bias current over the corners. The row keeps its 5 ns limit and carries out_of_reach with three records (doc/attempts/preamp_settling): the first attempt, the third with the second, and the fourth with the fifth.

Bias drawn
----------

The first drawing of the bias overlapped the wider contact heads that the kit draws on a 0.15 um finger (pSD.i, Cnt.f, Gat.d) and left a 20 nm Metal1 gap, and LVS saw a broken device. The gate strap now clears the heads. With the devices alternating sides, the start-up sense node carried 13.9 fF and bias_startup read 120.7 ns at ss_cold against 120 ns. Grouping the start-up branch next to the axis brought the node to 4.7 fF and the start-up to 89.3 ns on the extracted bias.

Array sized above the plan's 3 pF
---------------------------------

The plan sized the array at about 3 pF a side from a top-plate parasitic of about 90 fF, with 30 fF for the comparator's input. An AC run of the assembled front end in hold measured the comparator's input at 51 fF at tt and 59 fF at ff_hot, because the 24 um by 0.3 um input pair in weak inversion shows most of its oxide capacitance at its gates. With the sampler and the wires the plate carries about 113 fF at ff_hot, which is 3.3% of a 3 pF array at bcs. The half-unit square is 1.6 um instead (4.2 pF a side), and the top-plate wire estimate inside the array grows with its side from 15 fF to 21 fF. adc_dc reads a gain error of 2.05 to 2.40% over the corners with the extracted core.

Comparator delay and the logic's input budget
---------------------------------------------

The flow's constraints gave dec 20 ns after the falling clock edge, while the drawn core decides in 22.1 ns at ss_cold. The constraint now takes the comparator_delay row's 25 ns, and the flow's setup slack stays at 3.59 ns, because the worst path does not start at dec.

Memory of a full-scale LP decision
----------------------------------

With the preamplifier reset only by the logic in c1 and c8, cmp_offset on the extracted core at ss_cold put the LP threshold at +0.17 mV after a -450 mV decision and at -1.06 mV after a +450 mV one, a memory of 0.62 mV against 0.18 mV. After the decision the idle side's cascode has no current, and its source and the pair's drain recover over about 30 ns. The latch now raises done from its decision to the end of its strobe, and the preamplifier's reset closes on rst or done across the pair's drains as well as across its outputs.

Reset released into the DAC step
--------------------------------

The first version of that reset opened about 2 ns after the rising edge, while the bench's input was still on its way from -450 mV to the trial level. The released preamplifier swung to -65 mV and recovered with a time constant of about 13 ns on the drawn core, and the memory read 1.49 mV at ss_cold. The reset now opens late, through a NOR whose pull-up is a pair of 0.3 um by 2.5 um PMOS. With the drawn wiring on its output it opens 7.2 ns after the edge at ff_hot, 8.7 ns at tt, 12.4 ns at ss_cold and 13.7 ns at ss with 1.08 V and 85 C.

Drain short off the axis
------------------------

Drawn as one device beside the pair, the drain short pushed the drains 12 mV apart when it opened, and the preamplifier output read -14 mV at the strobe with a constant input. The short is now two halves in series, placed as a mirrored pair in the output stage, which brought the output at the strobe to under 0.1 mV.

Pair left off after a full-scale decision
-----------------------------------------

With the late release, both LP thresholds after a full-scale decision moved to about -2.5 mV at ss_cold against an LP offset of -0.28 mV, and cmp_delay's -1 mV decision after +449 mV came out wrong (dec fell 94 ns after the strobe). While one input sits 225 mV below the other, the pair's common source follows the lower one and falls about 0.2 V. The LP tail (1.4 uA at ss_cold) needs over 40 ns to lift the roughly 300 fF on that node, so the pair was still off at the next strobe and the latch decided by its own offset. The four LN tail units were then switched onto the pair while the reset was closed (see the next entries for the form that stayed). On the drawn core the thresholds after a -450 mV and a +450 mV decision read -0.287 and -0.258 mV at ss_cold against an LP offset of -0.159 mV, a memory of -0.014 mV, and both cmp_delay orders decide in 22.7 ns or less. The LP tail at the D1 strobe is then 2.4% below its settled value at ss_cold (0.28% before), inside the 5% row.

Offset search run time
----------------------

A c1 to c9 transient of the extracted core takes 25 to 37 CPU-seconds at tt and ss_cold, so a search of 8 to 13 runs took 3.5 to 6 minutes. A relative tolerance of 1e-3 halved it, and at ss_cold the four thresholds moved by 20 uV or less against 1e-4, but one of 30 mismatch samples at tt and one model run at ss_cold then stopped with a time step too small on avdd during a regeneration, and signoff voids such a run. The deck keeps reltol at 1e-4 and takes KLU and a charge tolerance of 1e-15 instead, which brought a run from 37 to 22 CPU-s at tt with the same thresholds. cmp_offset and the model stay over their CPU ceilings, as signoff/pending lists.

Model droop read from settling tails
------------------------------------

The first front-end deck read each droop rate from a 17 ns window that began 12 ns after the sampling edge or a DAC move. At tt it found up to 2.3 mV/us, about a hundred times the leakage of the switches there, and the rate fell with each later window whatever the input side did. The plates were still settling. After a sampling edge at a rail the top-plate difference moves by about 0.2 mV with a time constant near 40 ns, and after a bit 8 move it grows by about 0.15 mV between 29 and 58 ns, because the saturated preamplifier's source node slews and couples back through the input pair. Each droop state now starts 150 ns after its last edge, which leaves at most 0.08 mV/us at tt against 4 mV/us of leakage at ff_hot. Held values and bit steps are read half a clock after their edges, where the first decision sees them, and the held values are taken back to the edge by the measured droop rate.

Model front end over its share of the CPU budget
------------------------------------------------

A model run must stay within 60 CPU-s. The first front-end deck took 2685 time points and 44 CPU-s at tt for 2.4 us of the converter's analog top with 278 PSP devices. trtol=15, a 20 ns step ceiling, the track start's edges placed together and five input-side levels for the droop brought it to about 1920 points, which took 30 to 49 CPU-s in the model runs on a shared machine. A relative tolerance of 3e-4 cut another third of the time but moved the held values by up to 0.14 mV, so reltol stays at 1e-4. The comparator decks that the model runs as they are take more than the whole budget on their own: cmp_noise 70 to 89 CPU-s, of which the two 50 ns latch transients at 10 ps steps take about 70, and the cmp_offset search 98 to 219 CPU-s. A whole run took 231 to 344 CPU-s at tt, ss_cold and ff_hot.

Agreement bench over its CPU ceiling
------------------------------------

The agreement bench took 1587 CPU-s at tt against its ceiling of 600 CPU-s, and it met both rows (0.44 LSB mean, 1 LSB largest). Its transistor run converts sixteen levels in the same transient as adc_dc and took 1354 CPU-s with the machine's load average between 8 and 9, and 1071 to 1112 CPU-s at a load of 4 to 6. adc_dc took 1151 CPU-s at that load, against the 7.0 to 7.7 CPU-minutes recorded on a quiet machine, so most of the excess is the machine's load. The model's block runs added 226 CPU-s (front end 36 s, cmp_noise 84 s, cmp_offset 106 s). The figures recorded on a quiet machine add up to about 9.5 to 11 CPU-minutes, an estimate that was not run. The step control of the transient was not changed, because the attempts recorded above for adc_dc apply to the same deck, so the ceiling stays open.

LP edges after a full-scale decision move with mismatch
-------------------------------------------------------

The model at ss_cold over 10 mismatch samples gave a DNL of 1.63 LSB and an SNDR of 58.2 dB in sample 2, against at most 0.49 LSB and at least 60.6 dB in the other eight that ran. In that sample cmp_offset found the LP threshold at -4.35 mV after a -450 mV decision and at -3.59 mV after a +450 mV one, while the LP offset after a small decision was -2.20 mV and the LN offset -1.87 mV. The edge between codes 255 and 256 is decided by D2 right after a -450 mV D1, so it sits about 1.4 LSB from the edges that the LN decisions close, and code 256 is that much wide. Without mismatch at ss_cold the same thresholds lie within 0.1 mV of the LP offset. The comparator's recovery from a full-scale decision therefore has a sign-independent part that grows with mismatch, which the memory row (half the difference of the two thresholds, -0.38 mV here) does not see. This is open. The locked dnl row fails in that sample until the recovery is made independent of mismatch.

Hold droop of the clamped T
---------------------------

The single bootstrapped gate drooped 1.76 LSB over a static 750 ns hold at ff_hot. Each side is now a T of two bootstrapped gates whose middle node is clamped to vref in hold, and the droop is judged in a conversion. Until the first DAC move a plate sampled at avss still sees the plate-side NMOS at zero gate-source voltage with 0.9 V across it, so the plate-side width sets the droop. The attempts, each with the sampler bench at ff_hot:

.. list-table::
   :header-rows: 1

   * - Plate-side NMOS
     - Leakage at 0.9 V
     - Droop before the first move
     - droop_lsb
   * - 10 um in four 2.5 um fingers
     - 17.4 nA
     - 0.18 LSB
     - 0.23 LSB
   * - 10 um in ten 1 um fingers (kept)
     - 14.4 nA
     - 0.146 LSB
     - 0.188 LSB

The leakage is from an operating point of the bare device. The first version of the bench read its interval ends rounded onto the move edges, so the first row's figures were recomputed from that run's waveform with exact times. After the first move the plates lie at least 0.225 V above avss, and the rest of the figure is the first rate carried across the first move's settling window (0.03 LSB) and under 0.01 LSB of drift. At ss_cold the figure (0.055 LSB) is mostly the array's own settling tail 15 ns after each move, which the bench counts as drift. The static droop of a plate held at avss for 750 ns is still 1.50 LSB at ff_hot.

Release delay kicked past the rails
-----------------------------------

The bottom-plate release was delayed by three inverters of 1 um channels. A fast track edge at the first inverter's gate dumped its channel charge into the next node, which swung to -0.37 V and 1.6 V at ff_hot, so the next inverter's oxide saw 1.72 V. The delay is now an rhigh resistor into a cap_cmim between two minimum inverters, 0.8 ns at ff_hot to 2.4 ns at ss_cold, with no overshoot.

Middle node pulled below avss
-----------------------------

With the plate side's fast discharge pair (8 um cascode over 4 um) on the input-side gate as well, the input-side NMOS left its channel charge on the floating middle node, which fell to -0.21 V at ff_hot until the clamp closed 1.7 ns later, so the PMOS switches' oxide saw 1.54 V. A 2 um cascode over a 1 um discharge device gave -0.13 V and put 1.66 V across the cascode. The input side now keeps the 8 um cascode over a 0.5 um discharge device, so its gate falls in about 0.5 ns and most of the charge leaves through the input. The middle node still dips to -0.09 V at ff_hot for about 0.26 ns an edge, and at ss_cold the input-side cascode sees 1.36 V for about 0.3 ns an edge, because a single cascode cannot hold its drain-source voltage within avdd while the gate is above twice avdd less a threshold.

Stack node of a NAND gate below avss
------------------------------------

Both NAND gates of the switch sequence had the input that falls last on the NMOS next to avss. That device then turned off with the other already off and kicked the floating stack node to -0.2 V, where it stayed for tens of nanoseconds, so the upper NMOS held 1.52 V from drain to source at ff_hot. The input that falls last now drives the upper NMOS.

Sampler benches over their CPU minute
-------------------------------------

The first droop bench, with six conversions, five on-resistance windows and the plate-capacitance sampler beside the device under test, took 155 to 178 CPU-seconds. Time points crowd at the sampling edges, about 150 for a falling edge and 100 for a rising one, and the array's 108 transistors cost as much per iteration as the sampler. The bench now measures the plate capacitance in a separate short transient, converts three levels, and reads two on-resistance levels a side in each of three windows, with the on-resistance taken against the measured source current so that a 20 ns step suffices. Both gates also rise together, which saves one transition each track. It takes 52 to 58 CPU-seconds. The 32-phase distortion record took 140 to 179 CPU-seconds at ss_cold, and the 16-phase record at the same 461.5 kHz takes 71 to 89 CPU-seconds (fewer phases cannot keep harmonics 2 to 7 on bins of their own), which is still over the minute. A 3 ns maximum step in place of 10 ns took 101 against 91 CPU-seconds at tt, with thd_db within 0.05 dB.

Reset boost from the tail units alone
-------------------------------------

The first boost switched the four LN tail units onto the pair while the reset was closed, with the LP loads left alone. The outputs' common mode then rose from about 0.2 V to 0.58 V at ss_cold, the output short (0.3 um, gate at avdd) no longer held the outputs together, and after the release the common mode fell to 0.1 V before the strobe. The reset now switches in the whole LN configuration (tail units and loads), which keeps the common mode within a few millivolts of LP while it is closed.

LN units switched off kicked vbp
--------------------------------

With the LN units switched off in LP, their drains rose to avdd at every release and fell back at every reset. The kick moved vbp by 13 mV after an ordinary decision and by 22 mV after a full-scale one at ss_cold, and vbp took over 20 ns to recover, so the LP tail was still short at the strobe. After a full-scale decision the preamplifier output at the strobe was then only 52 to 62% of its value after a small one (a 2 mV input at ss_cold), which multiplies the latch offset. A weak PMOS (0.3 um by 1.5 um) now takes the LN units' current in LP and holds their drains within about 50 mV of their LN level. With the release pull-up lengthened from 1.5 um to 2.5 um, the ratio reads 0.87 and 0.75 at ss_cold, 0.95 and 0.98 at tt and 0.98 and 1.04 at ff_hot. Longer pull-ups (4 um) lowered it again, because the preamplifier then had less time to settle before the strobe. Moving the pair's well from its common source to avdd, which would take the well off that node, left the drawn quad's well without a tap and was not pursued.

DNL at the MSB transition at ff_hot
-----------------------------------

The model over 10 mismatch samples at ff_hot read 0.951 LSB in sample 3 and 0.890 LSB in sample 6 against the 0.9 LSB row, at code 512. Replayed from that run's parameters, sample 3 reads 0.31 LSB with binary bit steps and 0.68 LSB with the LN offset set equal to the LP one, so the array's MSB step at ff_hot (whose systematic part the dac_common_mode row sees) and that sample's mode shift of +0.46 mV add up. That MSB step turned out to be the model's own, as follows.

The comparator changes recorded above (the reset after each decision, and the LN units kept running in LP) removed the 1.63 LSB of ss_cold sample 2 and left ff_hot sample 3 at 0.951 LSB. The third attempt was on the array, and it found a fault of the model instead. Over the 30 samples of that run, the model's bit 8 step measured 256.23, 256.22 and 256.55 times the lower bits' unit at tt, ss_cold and ff_hot (the means of each corner's 10 samples), and bit 7 128.07, 128.07 and 128.17. One eight-square plate of each half of bit 8 was cut by 0.38 square and one of bit 7 by 0.12 square. The model then read 0.690 LSB at ff_hot sample 3, 0.622 at sample 6 and 0.077 at tt without mismatch, and the CI run of that array met the dnl row at 0.690 LSB. But adc_dc's code error rose from 0.20 to 0.42 LSB at tt, 0.19 to 0.40 at ss_cold and 0.21 to 0.41 at ff_hot, with the upper half of the transfer moved up against the lower half by 0.5 to 1 code.

A whole-converter transient on transistors (the adc_dc deck with the extracted core) then converted +0.5 LSB and -0.5 LSB at each corner and read the plate difference before every decision. Taken as a conversion moves them, bit 8's step is 256 units within -0.025 to +0.011 with the first array, and 0.26 to 0.29 units short with the trimmed one; bit 7's is 128.04 to 128.14. The model's front-end deck had moved each half-bit alone from a plate difference of 0 V, so each step carried the charge that the comparator's input pair draws at the far end, which grows with the step. In a conversion the plates end near 0 V after every bit, and that charge, which depends on the plate difference alone, cancels. The trim was withdrawn. The front-end deck now moves each half-bit together with the other direction's halves of every lower bit, so each set ends within an LSB of its start, and the model solves each half-bit's step from those moves (tests/test_front_end.py). On the first array and the same block decks of the earlier run:

.. list-table::
   :header-rows: 1

   * - Run
     - dnl_lsb, steps from 0 V
     - dnl_lsb, steps as a conversion moves them
     - sndr_db
   * - ff_hot sample 3
     - 0.951
     - 0.399
     - 60.69
   * - ff_hot sample 6
     - 0.890
     - 0.277
     - 60.87
   * - ss_cold sample 4
     - 0.56
     - 0.307
     - 60.80
   * - tt without mismatch (dnl_typical)
     - 0.292
     - 0.052
     - 60.99

The model's bit steps without mismatch at tt are now binary within 0.001 of the unit, as the transistor conversion reads them within 0.006 for bit 8. The front-end transient grew by 18 half-clock windows, from 56 to 67 CPU-s to 82 to 90 CPU-s.

The CI run of this change (commit 5cca6db, clean clone, 6139 s) met dnl at 0.465 LSB (ff_hot sample 10) and sndr at 60.36 dB, with dnl_typical 0.070 LSB. model_agreement_mean rose from 0.19 to 0.63 LSB and the largest difference stayed at 1 LSB. The model's codes are one above the transistors' at the five highest of the sixteen levels and one below at five of the eight lowest, so its gain is about 0.2% above theirs. The per-bit steps read from 0 V had carried part of the input pair's charge at the plate's far end, which partly stood in for the charge that the pair holds at the sampled level. The model has no term for that charge, and this cause was not isolated. The planted half-size a-half of bit 7, run outside CI with signoff sim on the model's 31 runs, read dnl 33.8 to 34.4 LSB in all 30 samples and dnl_typical 34.16 LSB.

Whole-converter benches over their time-outs
--------------------------------------------

With make duty running beside a full signoff run on 8 cores, adc_dc did not finish within its 30 minutes at any corner and power at ss_cold not within its 10, although both ran within them before the sampler became a T. The time-outs of the whole-converter, comparator and model benches were raised (adc_dc 60, wake 40, power 30, sleep 20, cmp_offset 20, model 30 and agreement 60 minutes). Their CPU times stay listed against the plan's ceilings.


Array bench at its time-out
---------------------------

The CI run of commit 946393e on the release machine failed with exit code 2 after 5861 s, where the two local CI runs before it (commits 8446fb9 and 5cca6db, clean clones on 8 cores) had passed. Only the tail of that run's output was kept: it ends with signoff/pending and make's error from the signoff target, and does not name the check that failed. In the two local runs, each cdac_steps run took 94 to 108 s of wall time against its 2-minute time-out, and one run alone at tt took 106 CPU-s, so a run only a tenth slower would time out, and a time-out fails the rows. The other benches used at most 73% of their time-outs (agreement, 2615 s of 60 minutes; adc_dc 59%, sampler 49%). The time-outs were raised to at least twice the longest run of a loaded CI run: cdac_steps and sampler 5 minutes, adc_dc and agreement 90. A 2 ns maximum step halved cdac_steps (56 CPU-s at tt) with dac_ratio and dac_common_mode within 0.1%, but dac_settling at ff_hot read 8.23 ns, where the deck's 0.5 ns step reads 8.60 ns and a 0.15 ns step 8.88 ns; a grid of breakpoints every 0.5 ns through bit 8's settling windows with 2 ns elsewhere read 8.18 ns, so the shortfall comes from the steps before the window. The deck keeps its 0.5 ns step, and its CPU time is listed as cdac_steps_cpu, with wake_cpu and power_cpu, which were also over the plan's ceilings and had not been listed. In the local CI run of the raised time-outs (commit 577d138, 6054 s, exit 0, every spec figure as in the run of 5cca6db) the longest cdac_steps run took 127 s, which the 2-minute time-out would have failed.

CI over its CPU budget
----------------------

The whole signoff run of signoff/sar.toml took 505 CPU-minutes on 8 cores with make duty beside it, and the CI run of the previous release 5193 s of wall time, against about 200 CPU-minutes and 30 minutes. Most of it is the comparator's offset search: cmp_offset runs at 33 points (30 mismatch samples and three corners) and the model runs the same deck at 31 (30 samples and tt), each a search of 9 to 13 transients of the extracted core over clocks c1 to c9. One such transient at tt, profiled with rusage on a quiet machine, took 2660 accepted and 960 rejected time points, 12168 Newton iterations and 20 CPU-s, of which 17.3 s were device loading (129 PSP devices), 1.3 s factoring and 0.35 s solving. The time points fall in clusters at every clock edge, reset release and regeneration, about 300 a period. Solver options, each on the same transient, gave the same decision, and the preamplifier output before the strobe moved by under 0.3 uV except with trap (3.1 uV): trtol=30 (2189 points, 17.4 CPU-s), reltol=2e-4 (2190 points, 18.3 CPU-s), method=trap (2058 points, 16.6 CPU-s), vntol=10 uV with abstol=0.1 nA (2661 points, 16.2 CPU-s), itl4=30 (no change). These runs were made side by side, so their CPU times are within about 20% of each other and of the first. None halves the time, and the search already needs about log2 of its range over its resolution in runs, so the budget is not met by the solver. It would need fewer comparator decks over the samples, which the locked rows' sample counts set, or a shorter comparator deck. In the CI runs of commits 5cca6db (6139 s, of which 5771 s in the spec check) and 577d138 (6054 s, 5687 s), signoff ran the benches in the order of the rows. The agreement bench, whose transistor half is one transient of 35 to 39 minutes in the two CI runs of 8446fb9 and 5cca6db, therefore started after the model's 31 runs and was the only bench of the run for about its last 20 minutes. In the second of these runs the model's fault run (signoff sim on six cores) ran beside it for its last 25 minutes. It stays open in signoff/pending as ci_cpu.

Preamplifier current between conversions
----------------------------------------

The LN units' dump was gated by the mode alone, so the four LN tail units kept running into it in c13 and c0, when en is low and the rest of the preamplifier is off. With a sense source in the comparator's supply, the power bench read 6.28 uA at tt and 10.06 uA at ff_hot over those two clocks. An NMOS switch driven from a buffered en now sits in series with the dump, so the LN units' drains float up to avdd with en low and draw nothing. The power bench prints the comparator's current over c13 and c0 as cmp_idle_ua, leaving out the first 20 ns of c13, which hold the latch's reset after D10 and the preamplifier's turn-off. It read 0.16 uA at tt and 0.20 uA at ff_hot on the extracted core (signoff sim of the power bench, one run each), and the project row comparator_idle_current holds it to 1 uA at every corner. The whole two clocks, with those 20 ns, read 2.67 uA at tt.

Top-plate common mode in a large bit step
-----------------------------------------

The array bench read a common-mode move of 1.37 mV at tt and 1.31 mV at ss_cold against the 1 mV row, with the extracted comparator on the plates (see "Top plate loaded by a nonlinear comparator input"). The input pair's well was tied to its common source. When a large step steers the tail to one side, the common source follows the lower gate, so the gate-to-well voltage of the device on the higher plate falls by the whole step while that of the other device stays put. The depletion charge under the higher gate (about 28 fF of gate-to-well capacitance over 0.45 V, or 12 fC) is therefore drawn from one plate alone, which moves the common mode of 4.2 pF a side by about 1.5 mV.

The pair's well now sits on avdd. Both gates then see the well at a fixed potential, and a differential step moves their depletion charges by equal and opposite amounts. The quad's well net had to leave the drawn core at both ends, because its taps had no path to the rail, which had stopped an earlier attempt. The move now reads 0.70 mV at tt, 0.67 mV at ss_cold and 0.27 mV at ff_hot on the extracted core (signoff sim of cdac_steps at the three corners, one run each). The body effect raises the pair's threshold by some tens of millivolts, and the comparator's rows were run again on the changed core at the three corners without mismatch (gain 5.23 and LN noise 172.5 uV at their worst, the LP time constant 6.35 ns at ss_cold as before). Ten mismatch samples of cmp_offset at tt read a mode shift of -0.62 to +0.48 mV at 3 sigma, within the 0.9 mV row, and the layout passed DRC and LVS with the layout fault still caught.

Offset search stopped at ff_hot
-------------------------------

The model at ff_hot over 60 samples of seed 7 stopped in cmp_offset with a time step too small on avdd in samples 70020, 70021 and 70038, at 192 and 335 ns into a transient. signoff numbers sample k of seed N as N x 10000 + k, and sets the kit's mismatch seed to that number, so the bench deck was run alone at those seeds with the 2.2 pF loads of that time. Sample 70020 stopped in its fourth transient at 191.87 ns and sample 70021 in its fifth at 334.58 ns, each about 8.4 ns after the D2 or D4 strobe. In the last accepted steps the latch outputs rose together (0.22 and 0.24 V) towards their split, and the steps had grown to 0.8 to 1 ns, the ceiling that the 1 ns print step sets, against a regeneration time constant of about 0.15 ns at ff_hot. Every retry from that point failed down to 1.25e-21 s. The trial was not close to metastable: 41 trials of D2 in 2 uV steps around the failing one, each run alone over 200 ns, stopped only at the failing trial itself. The stop depends on the exact sequence of time points, so the failing transient ran through with trtol=7, with the default charge tolerance, with trap, without the bypass capacitor or with a 0.25 to 0.7 ns step ceiling, and sample 70021's transient ran through when it was run outside its search. The solver's own failure inside that step was not isolated.

Both searches now run every transient with a 0.25 ns step ceiling, so that no step spans much more than a regeneration time constant. Sample 70020's search on the old deck with the ceiling ran to its end, and the new search on the array's plate loads ran through samples 70020, 70021 and 70038 at ff_hot without a stop (9, 11 and 9 transients, 97 to 118 CPU-s each). The ceiling costs about 17% of a transient (8.5 to 9.9 s on one ff_hot transient). The bisection had also gone on after the stop in sample 70021 with the decisions of the stopped transient and closed its search, so the search now checks that each transient reached its end and prints no figure when one did not.

Offset search over five transients a sample
-------------------------------------------

The plan allows the offset search at most 5 transients a sample on average. The search that places its trials from the latch's decision time took 6.57 on the 30 mismatch samples at tt (5 to 9) and 5, 6 and 5 at tt, ss_cold and ff_hot without mismatch, against 10.0 (7 to 14) and 8, 9 and 8 for the bisection, with every threshold of the two within 15.5 uV of each other (doc/offset_search.csv, extracted core, 4.4 pF plate loads). At ff_hot the samples with about 2 mV of latch offset took 9 to 11 transients. One transient costs more than before: side by side at tt without mismatch, the new deck took 54.8 and 54.9 CPU-s for 5 transients and the old deck (2.2 pF loads, no step ceiling) 61.9 and 63.3 CPU-s for 8.

Most samples lose two transients near the threshold. The decision time follows the logarithm of the input imbalance only within about 100 uV of the threshold. Farther out it flattens, by about half at tt and less at ff_hot, so the first interpolation from far ends lands 20 to 100 uV off. Within 20 uV, decisions above the threshold took up to 0.2 ns longer than those at the same distance below it in some samples, so an interpolation between the two sides misjudges a near end by up to twice its distance, and a trial set at the resolution from that end falls on its side again. Two changes did not help. A tau that is a fixed share of the first decision time (0.019, 0.022 and 0.024 were tried) fits one range of distance only. The latch's share taken from the first run's probe pair, D5 2 mV above D6, came out with the wrong sign at ff_hot and in one tt sample, because the probe decision lies where the law has flattened, so it was taken out. What is left to try is a per-slot fit of the law's slope and of its offset between the sides from the slot's own near decisions, and a second LP candidate in D5, which needs D6's threshold to stay within the resolution whichever way D5 decides.

Solver settings of the whole-converter decks
--------------------------------------------

The model's agreement is now read from adc_dc's own sixteen conversions, so a looser solver setting at tt would count solver error against the model. A looser setting is therefore used on a whole-converter deck only where every code of the deck, and the top-plate difference 0.5 ns before every strobe (the falling clock edge with cmp_en high), stay within 0.05 LSB (88 uV) of the reference setting at tt, ss_cold and ff_hot with no stop. The reference is reltol=1e-4 with gear ([spice] of signoff/sar.toml), and the setting under test is reltol=1e-3 with gear. A deck sets it with a .option line, which follows the run's header in the composed deck, and ngspice takes the later value (a small RC deck with both lines listed reltol 0.001 and gear). `make solver_ab` repeats the check, and it must be repeated when a cell changes.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - reltol
     - Largest code difference (LSB)
     - Largest change of the plate difference (LSB)
     - Stops
     - CPU-s
   * - adc_dc
     - tt
     - 1e-4
     - reference
     - reference
     - 0
     - 823
   * - adc_dc
     - tt
     - 1e-3
     - 0
     - 0.0047
     - 0
     - 429
   * - adc_dc
     - ss_cold
     - 1e-4
     - reference
     - reference
     - 0
     - 789
   * - adc_dc
     - ss_cold
     - 1e-3
     - 0
     - 0.0030
     - 0
     - 418
   * - adc_dc
     - ff_hot
     - 1e-4
     - reference
     - reference
     - 0
     - 856
   * - adc_dc
     - ff_hot
     - 1e-3
     - 0
     - 0.0042
     - 0
     - 431
   * - wake
     - tt
     - 1e-4
     - reference
     - reference
     - 0
     - 339
   * - wake
     - tt
     - 1e-3
     - 0
     - 0.0020
     - 0
     - 186
   * - wake
     - ss_cold
     - 1e-4
     - reference
     - reference
     - 0
     - 333
   * - wake
     - ss_cold
     - 1e-3
     - 0
     - 0.0004
     - 0
     - 191
   * - wake
     - ff_hot
     - 1e-4
     - reference
     - reference
     - 0
     - 315
   * - wake
     - ff_hot
     - 1e-3
     - 0
     - 0.0018
     - 0
     - 197
   * - power
     - tt
     - 1e-4
     - reference
     - reference
     - 0
     - 223
   * - power
     - tt
     - 1e-3
     - 0
     - 0.0026
     - 0
     - 106
   * - power
     - ss_cold
     - 1e-4
     - reference
     - reference
     - 0
     - 199
   * - power
     - ss_cold
     - 1e-3
     - 0
     - 0.0014
     - 0
     - 100
   * - power
     - ff_hot
     - 1e-4
     - reference
     - reference
     - 0
     - 202
   * - power
     - ff_hot
     - 1e-3
     - none
     - none
     - 1
     - 28
   * - sleep
     - tt
     - 1e-4
     - no decision
     - no decision
     - 0
     - 34
   * - sleep
     - tt
     - 1e-3
     - no decision
     - no decision
     - 0
     - 22
   * - sleep
     - ss_cold
     - 1e-4
     - no decision
     - no decision
     - 0
     - 37
   * - sleep
     - ss_cold
     - 1e-3
     - no decision
     - no decision
     - 0
     - 23
   * - sleep
     - ff_hot
     - 1e-4
     - no decision
     - no decision
     - 0
     - 40
   * - sleep
     - ff_hot
     - 1e-3
     - no decision
     - no decision
     - 0
     - 27

Every run simulated the extracted comparator and bias with the sampler and array schematics, three at a time on one host beside other work, so the CPU times compare within about 20%. The adc_dc rows count the transistor run alone. The other rows are the CPU time of signoff sim for one bench at one corner, which includes about 4 s of extraction, and so does the adc_dc reference at ss_cold and ff_hot, less those 4 s. The runs were:

- adc_dc at reltol=1e-4: `signoff sim signoff/sar.toml adc_dc` at tt, and the same deck as a plain bench at ss_cold and ff_hot (commit 05151c3 of benches/adc_dc.sp); at reltol=1e-3: `signoff sim signoff/solver/solver.toml adc_dc_relaxed`, 160 strobes at each corner. code_error_lsb was 0.2011, 0.1921 and 0.2124 LSB at both settings.
- wake, power and sleep at reltol=1e-4: signoff/sar.toml with the decks of commit bb0084d, and wake's reference again as `wake_reference` of signoff/solver/solver.toml, a copy of the deck without its .option line, whose codes and plate differences were the same as those of signoff/sar.toml and whose CPU times are given; at reltol=1e-3: signoff/solver/relaxed.toml. wake compared 6 codes and 60 strobes (wake_us 1.0675 us at both settings), power 3 codes and 40 strobes.
- power at ff_hot and reltol=1e-3 stopped with a time step too small at 1.12 us, in the c11 decision of the first conversion.
- sleep takes no decision (its release reaches c1 alone), so it has no code or plate difference to compare. Its iq_ua moved from 8.19 to 7.96 nA at tt, from 2.17 to 1.86 nA at ss_cold and from 290.8 to 290.5 nA at ff_hot.

adc_dc now runs at reltol=1e-3 at ss_cold and ff_hot and keeps the reference at tt, which holds the agreement. wake carries reltol=1e-3 in its deck at every corner. power keeps the reference because of its stop at ff_hot, and sleep keeps it because its figure moved by 15% at ss_cold and a run saves only about 13 CPU-s.

The A/B was repeated with make solver_ab after the input pair's well moved to avdd and the LN units' dump was gated with en, on the extracted core of that design, three runs at a time beside other work:

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Largest code difference (LSB)
     - Largest change of the plate difference (LSB)
     - Stops
   * - adc_dc
     - tt
     - none
     - none
     - 1 (time step too small at 12.69 us)
   * - adc_dc
     - ss_cold
     - 1
     - 0.0026
     - 0
   * - adc_dc
     - ff_hot
     - 0
     - 0.0028
     - 0
   * - wake
     - tt, ss_cold, ff_hot
     - 0, 0, 0
     - 0.0013, 0.0003, 0.0020
     - 0
   * - power
     - tt, ss_cold, ff_hot
     - 0, 0, 0
     - 0.0024, 0.0008, 0.0017
     - 0

adc_dc's reference runs took 739, 742 and 750 CPU-s and its runs at reltol=1e-3 367 and 408 CPU-s at ss_cold and ff_hot. The code that moved at ss_cold belongs to a level whose plate difference lay within 0.003 LSB of a decision threshold, so the code itself fails the 0.05 LSB bound although the plates moved by less. adc_dc therefore keeps the reference setting at every corner. wake keeps reltol=1e-3, and power now carries it as well, since its stop at ff_hot did not recur on this design. sleep keeps the reference.

The time of adc_dc fell as follows, in CPU-s (the agreement bench before the change is estimated as one more reference transient at tt plus the model's block runs, and was not run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 823 for adc_dc and about 940 for the agreement bench
     - 938 (823 on transistors, 115 for the model's block runs)
   * - ss_cold
     - 789
     - 413
   * - ff_hot
     - 856
     - 426

The runs after the change are `signoff sim signoff/sar.toml adc_dc` at each corner.

The agreement bench had converted sixteen code centres 63 LSB apart, and adc_dc converts eight levels a quarter LSB either side of their code centres, out to 455.75 LSB from mid-scale. On these levels at tt the model read agreement_mean_lsb 0.6875 and agreement_max_lsb 2, where the agreement bench had read 0.63 and 1 in the CI run of commit 577d138. The model's codes are one below the transistors' in five of the six lowest conversions and one or two above in five of the six highest, so the model's gain of about 0.2% above the transistors' (see DNL at the MSB transition at ff_hot) now meets the 2 LSB row exactly, at 801 mV (977 on transistors, 979 in the model).

Front end without an operating point at ss_cold
-----------------------------------------------

In a model run of 60 mismatch samples at each of ff_hot and ss_cold (signoff sim with seed 7), the front-end transient of ss_cold samples 70013, 70029, 70047 and 70060 stopped before its first time point: gmin stepping and source stepping failed, every node read nan, and the transient's own operating point ended with a time step too small. Sample 70013 was reproduced on its own, with signoff's ss_cold header and the option seed=70013, and its operating point alone was then solved with one control changed at a time. Each of these converged: 27 C in place of 0 C, the preamplifier's en low, the bias off, LN mode, and the reset closed. A nodeset of 0.2 V on the node between the two halves of the pair's drain short converged as well, and one on the LN capacitors' switched plates did not. The deck held the comparator in LP mode with its reset open from time zero, where that node sits between two NMOS switches that are off and has no DC path. At 0 C the leakage that places it is too small for the solver in some mismatch draws. The stimulus now holds the reset closed at time zero and opens it at 1 ns, as c1 does in a conversion, so the operating point is taken with the drain short closed. The front ends of all four samples then ran. At tt without mismatch every parameter of the front end moved by at most 1 uV, and the droop rates by at most 0.0011 mV/us. At tt with the option seed=10003 the front end's parameters moved by at most 0.25 uV, and the model read sndr_db 61.151 against 61.148 and dnl_lsb 0.2054 against 0.2085, the latter mostly from the new noise figures of cmp_noise.

The population target then ran the model on the first 15 samples of seed 7 at ss_cold (make population with POPULATION_CORNERS=ss_cold and POPULATION_SAMPLES=15, doc/population.csv), and all 15 gave values, sample 70013 among them (sndr_db 60.836, dnl_lsb 0.305, step_error_lsb 0.090). Samples 70029, 70047 and 70060 were run on their own with signoff's ss_cold header and their option seeds. 70047 and 70060 gave values (sndr_db 60.845 and 60.783, dnl_lsb 0.164 and 0.314). The run of 70029 passed its front end and cmp_noise and then stopped in cmp_offset, whose ninth transient ended with a time step too small at node avdd 492 ns in, the stop that the seed 7 run had found at ff_hot. That deck's search is being reworked on its own and was not changed here, so 70029 stays a failing sample of seed 7.

Latch noise referred through the DC gain
----------------------------------------

cmp_noise referred the latch's noise to the input through the preamplifier's DC gain, while the offset search's probe read a lower LP gain just before the strobe (F29). cmp_noise now reads the gain at the strobe in each mode from one transient through real high phases, with the extracted core, and refers the latch's noise through it. The transient runs a reset and two decisions at +5 mV and -5 mV in each mode, the first released by the logic's reset and the second by the decision before it, as in a conversion. The gain is the difference of the two outputs 0.5 ns before the falling clock edge over that of the inputs. Without mismatch it reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - LP gain, DC
     - LP gain at the strobe
     - LN gain, DC
     - LN gain at the strobe
     - ln_uv with the DC gain
     - ln_uv with the gain at the strobe
   * - tt
     - 5.856
     - 5.608
     - 5.882
     - 5.469
     - 164.8
     - 165.6
   * - ss_cold
     - 5.184
     - 4.585
     - 5.354
     - 4.267
     - 167.3
     - 169.8
   * - ff_hot
     - 6.316
     - 5.929
     - 6.152
     - 6.064
     - 176.7
     - 176.9

The ln_uv figures with the DC gain are from the deck as it was, with 2.2 pF on each input, and those with the gain at the strobe from the run of the new deck (signoff sim of cmp_noise at the three corners), whose inputs carry the array's cap_cmim area. The noise row still holds at every corner.

The shortfall is settling. With a 200 ns high phase the same transient at ss_cold reads 5.173 and 5.345, within 0.2% of the DC gains. In the 71.4 ns clock the reset opens 12.4 to 12.9 ns after the rising edge, which leaves 22.3 to 22.9 ns to the strobe. A single pole with the AC time constants (6.34 ns in LP, 12.27 ns in LN) would reach 97% and 84% of the DC gain by then, and the transient reaches 88% and 80%. The rest is the preamplifier's common mode. After the release the common source rises by about 45 mV over 15 ns, the output common mode first falls to 0.095 V, and at the strobe it is still at 0.159 to 0.162 V in LP against 0.183 V at the operating point. The loads then carry about 87% of their settled current, and the pair's transconductance, close to weak inversion, follows that current.

Model run over its CPU share
----------------------------

The plan gives a model run at most 40% of its CPU in the release 577d138 on the same host, with a front end of at most 60 CPU-s. The model was run at tt without mismatch from a copy of the tree before this change and from this tree, side by side on one host, each as python3 -m model.bench with signoff's tt header:

.. list-table::
   :header-rows: 1

   * - Deck
     - Before, CPU-s
     - After, CPU-s
   * - model_front_end
     - 39.1
     - 32.2
   * - cmp_noise
     - 7.7
     - 15.2
   * - cmp_offset
     - 64.1
     - 64.3
   * - whole run
     - 113.6
     - 114.3

The front end is about a sixth shorter with KLU, and its parameters moved by at most 1 uV. Shortening the release after each step set from half a clock to 25 ns saved 13 of its 3403 time points, because the points crowd at the edges and not in the flat part, and it moved bit 8's step by up to 15 uV at tt, so the release stays at half a clock. Without its transient through the high phases, cmp_noise takes 7 to 9 CPU-s at every corner, of which its two 40 ns latch transients took over half, and each operating point, AC sweep and noise analysis 0.3 to 0.6 CPU-s. The one transient that replaces them and reads the gains at the strobe adds about 8 CPU-s. ngspice's default charge tolerance would take about 40% off it, but it stopped ss_cold sample 70015 during a regeneration, so the deck keeps 1e-15. The time-constant sweep that the model does not read costs 0.3 to 0.5 CPU-s a mode, so the model runs cmp_noise as it is rather than a deck of its own. The run therefore stays at its CPU in 577d138. With the offset search at half its time it would take about 82 CPU-s, 72% of the release, and the 40% share needs a front end of well under half its present 3400 time points.

CI at 40% of its CPU
--------------------

The plan holds the whole of CI at 40% of the CPU of release 577d138 on the same host. make cpu ran every bench once at tt for this tree (commit 4bc655a) and for 577d138 unpacked beside it, three runs at a time and alternating the two trees, and weighted each bench's CPU by its runs in CI (doc/cpu.csv). CI's estimate for this tree is 171 CPU-minutes against 222 for 577d138, a ratio of 0.772. Three attempts were made, each on the bench that took most:

1. adc_dc holds the agreement, so the second whole-converter transient of sixteen conversions at tt is gone, and the whole-converter decks take reltol=1e-3 where the A/B allows it. wake (186.5 against 340.1 CPU-s at tt) and power (129.5 against 249.6) carry it. adc_dc carried it at ss_cold and ff_hot until the A/B on the changed core stopped at tt and moved a code at ss_cold, so it keeps the reference setting at every corner (1005 CPU-s at tt with the model's block runs, against 860.6 for adc_dc and 923.4 for the agreement bench of 577d138).
2. The offset search places its trials from the latch's decision time and takes 6.57 transients a sample over the 30 samples at tt (5 to 9) against 10.0 for the bisection. Each transient now carries the array's plate loads and a 0.25 ns step ceiling, so a search at tt took 61.8 CPU-s against 84.5 (cmp_offset runs 33 times in CI, and once inside each of the model's 32 runs).
3. The model's front end runs with KLU (32 against 39 CPU-s), dac_mismatch reads the model's own 30 samples instead of 10 extra cdac_steps runs, and cmp_noise took on one transient for the gain at the strobe (19.2 against 15.0 CPU-s). A model run took 106.3 CPU-s at tt against 123.5.

The model (32 runs), cmp_offset (33 runs) and adc_dc now take about a third, a fifth and a third of the estimate. The plan's 40% needs each of them at about half of what it is now: a front end of under half its 3400 time points, an offset search of at most 5 transients, and a whole-converter transient at a looser setting that still holds every code. In the CI run of commit 4bc655a, .ci/run took 1868 s of wall time and 11200 CPU-s on 8 cores of this host, with make cpu's three runs beside it. On a host 2.7 times slower that is about 500 CPU-minutes, so a 2-core machine of that host would still not finish CI within 120 minutes. ci_cpu stays open in signoff/pending.

By the plan's shares the estimate splits as follows, in CPU-minutes of this host. 577d138 took 505 CPU-minutes of CI on the slower host of the plan against an estimate of 222 here, so a share is about 2.3 times larger in that host's minutes (an estimate, since the estimate leaves out the build, pytest, DRC, LVS and the fault runs).

.. list-table::
   :header-rows: 1

   * - Share
     - Plan, slower host
     - This tree, this host
     - 577d138, this host
   * - whole converter (adc_dc, wake, power, sleep)
     - 70
     - 69
     - 91
   * - cmp_offset
     - 35
     - 34
     - 46
   * - model
     - 60
     - 57
     - 66
   * - other block benches
     - 15
     - 10
     - 17
   * - logic and flow
     - part of 20
     - 1.6
     - 1.5

Population run of the model
---------------------------

make population ran the model on 60 samples of seed 7 at each of ff_hot and ss_cold on the design of the CI run of commit cdaff24, eight runs at a time (doc/population.csv). 117 of the 120 runs gave values, with SNDR from 60.31 dB and DNL up to 0.495 LSB. Every draw that had failed before (ss_cold 70013, 70029, 70047 and 70060, ff_hot 70020, 70021 and 70038) gave values. Three new ones stopped at ss_cold. In samples 70038 and 70039 cmp_offset measured no decision time in one slot, which its bench allows (may_fail), but the model's block run takes every ngspice error line as a failure. In sample 70045 cmp_noise's transient through the high phases stopped with a time step too small on avdd 128 ns in, where that transient has no step ceiling. The fixes are to let the model's block run allow the measures that the bench lists in may_fail, and to give cmp_noise's transient the 0.25 ns ceiling of the offset decks. Neither is made yet, and both stand in signoff/pending.

