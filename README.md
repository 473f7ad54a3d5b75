# hydel-sar

hydel-sar is a 10-bit, 1 MS/s fully differential charge-redistribution SAR ADC hard macro on IHP SG13G2 for a duty-cycled neural-sensor chip. The input is sampled on the top plates of two split binary-weighted cap_cmim arrays of 4.2 pF a side through T switches of two transmission gates, both with bootstrapped NMOS gates, whose middle node is clamped to vref in hold. A two-mode preamplifier ahead of a StrongARM latch decides the six MSBs in low-power (LP) mode and the four LSBs in low-noise (LN) mode. It is reset when it changes mode and after every decision of the latch, and shuts down between conversions. A beta-multiplier bias with a start-up branch feeds the preamplifier, and the conversion control is SystemVerilog on sg13g2_stdcell. The comparator core and the bias are drawn with the kit's PCells and simulated from their extracted netlists. A Python model of the converter's errors and noise, fed by block simulations at each corner and mismatch sample, gives SNDR and DNL. The macro sleeps between bursts and gives a valid first code 1.07 us after its power-down pin is released. doc/datasheet.md is its datasheet.

```
 vinp ─┬─[sampler]─ topp ─┬──────────────[comparator: preamp ─ latch]── dec ──┐
 vinn ─┘           topn ─┘   ▲ vbp       ▲ en ln rst     ▲ clk cmp_en          │
                   [cdac] ◄── up dn ─────┴───────────────┴─── [sar_ctrl] ◄─────┘
 vref ──────────── [cdac]         [bias] ◄─ bias_en           │  ▲ clk pd
                                                              └─► code[9:0] valid
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, 1.8 Vpp differential around 0.45 V (each side 0 to 0.9 V); a switched load of about 4.3 pF a side while tracking, with no DC input current |
| vref | in | 0.9 V reference, decoupled on the macro by 12 pF |
| avdd, avss | supply | analog supply 1.08 to 1.32 V, and ground |
| dvdd, dvss | supply | logic supply at the same level, and ground |
| clk | in | 14 MHz clock, 14 clocks a conversion |
| pd | in | power-down, high to sleep, asynchronous |
| code[9:0] | out | result, offset binary; code 512 covers 0 to +1 LSB (1 LSB = 1.758 mV differential) |
| valid | out | high for the clock in which a new code is presented |

A conversion takes clocks c0 to c13. The input is tracked in c0 and c1 and sampled at the rising edge of c2. The six MSBs are decided in c2 to c7 in LP mode, the preamplifier is switched to LN mode under reset in c8, and the four LSBs are decided in c9 to c12. The code is presented with valid in c13.

In power-down the sampler holds, so its bootstrap capacitors charge from power-up and stay charged through a sleep of any length. After pd falls, the first conversion starts one to two clocks later, and because its c0 still holds, it tracks in c1 alone (71 ns, over 20 time constants of the source, switch and array).

The top plates carry about 2% of parasitic capacitance outside the array (comparator input, sampler and wiring), which the sampled input sees and the DAC steps do not. The converter's gain is therefore about 2% high, and the model's transitions put the full-scale range at 1.746 Vpp (ff_hot) to 1.761 Vpp (ss_cold). A -0.5 dBFS sine (0.850 V peak) stays inside it.

## Results

Every figure below is from the `signoff run signoff/sar.toml` of the CI run of commit 4bc655a (.ci/run on a clean clone with an empty HOME, 1868 s of wall time and 11200 CPU-s on 8 cores with make cpu's three runs beside it, exit 0), and is the worst over the corners that its row names: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, passives wcs) and ff_hot (1.32 V, 85 C, passives bcs). The CI run of commit cdaff24 (1638 s of wall time and 11910 CPU-s on 8 cores, alone on the machine, exit 0) gave the same figure for every row. The commits between the two change only make cpu's script, its tests and documents. The comparator core and the bias are simulated from their extracted layouts in every bench that holds them. The sampler, the array and the converter's top (with its estimated wires between blocks) are schematic, so a whole-converter figure is marked "extracted core". Offset, mode shift and the full-scale shift are mean and 3 sigma over 30 mismatch samples at tt, and the model rows cover 10 mismatch samples at each corner. Open rows are listed with their reasons in signoff/pending.

| Row | Limit | Figure | Where | Level | Status |
|---|---|---|---|---|---|
| conversion_typical, code error of eight DC levels | at most 1 LSB | 0.30 LSB | tt | extracted core | met |
| conversion, the same at every corner | at most 1 LSB | 0.30 LSB | tt | extracted core | met |
| wake_up, release to first settled code | at most 1.2 us | 1.068 us | every corner | extracted core | met |
| active_power at 1 MS/s | at most 180 uW | 25.4 uW | tt | extracted core | met |
| powerdown_current | at most 2 uA | 0.29 uA | ff_hot | extracted core | met |
| powerdown_current_stretch | at most 0.2 uA | 0.0076 uA | tt | extracted core | met (stretch) |
| bias_startup | at most 120 ns | 91.5 ns | ss_cold | extracted bias | met |
| noise_low_noise_mode, estimate from .noise | at most 200 uV rms | 172.7 uV rms | ff_hot | extracted core, latch noise from the latch schematic | met |
| offset, 3 sigma | within 15 mV | -3.74 to +3.93 mV | tt, 30 samples | extracted | met |
| mode_shift, 3 sigma | within 0.9 mV | -0.73 to +0.57 mV | tt, 30 samples | extracted | met |
| sndr, -0.5 dBFS at 490 kHz | at least 57 dB | 60.51 dB | ff_hot sample 6 | model | met |
| sndr_stretch | at least 59 dB | 60.51 dB | ff_hot sample 6 | model | met (stretch) |
| dnl | within 0.9 LSB | 0.471 LSB | ff_hot sample 6 | model | met |
| model_agreement_mean, adc_dc's sixteen conversions | at most 1 LSB | 0.75 LSB | tt | model against extracted core | met |
| model_agreement_max | at most 2 LSB | 2 LSB | tt | model against extracted core | met, at the limit |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | Icarus | RTL | met |
| flow_violations, setup and hold slack | 0, at least 0 ns | 0, 3.59 ns, 0.14 ns | slow and fast, 5% derate | routed netlist | met |

The model reads about 0.2% more gain than the transistors, so its codes sit one or two above theirs at the highest levels and one below at the lowest (2 LSB at +800 mV). It has no term for the input pair's charge at the sampled level.

The project's own rows carry power, power-down current, offset and mode shift to every corner (without mismatch), and hold the blocks:

| Row | Limit | Figure | Where | Level | Status |
|---|---|---|---|---|---|
| gain_error, least-squares gain of adc_dc | at most 3% | 2.30% | ff_hot | extracted core | met |
| active_power_corners | at most 180 uW | 44.8 uW | ff_hot | extracted core | met |
| powerdown_current_corners | at most 2 uA | 0.29 uA | ff_hot | extracted core | met |
| comparator_idle_current, c13 and c0 | at most 1 uA | 0.19 uA | ff_hot | extracted core | met |
| offset_corners, mode_shift_corners, no mismatch | within 15 mV, within 0.9 mV | -0.27 mV, -0.092 mV | ss_cold | extracted | met |
| dnl_typical, no mismatch | at most 0.9 LSB | 0.098 LSB | tt | model | met |
| preamp_gain | at least 5 | 5.23 | ss_cold | extracted core | met |
| gain_match, LN against LP | at most 5% | 3.67% | ff_hot | extracted core | met |
| cm_match, LN against LP | at most 20 mV | 2.6 mV | ff_hot | extracted core | met |
| preamp_settling, LP time constant | at most 5 ns | 6.35 ns | ss_cold | extracted core | open, out of reach (five attempts in doc/failures.rst, three records in doc/attempts/preamp_settling) |
| comparator_memory, LP threshold after -450 mV less that after +450 mV, halved | within 0.18 mV | 0.065 mV | ss_cold | extracted | met |
| full_scale_shift, mean LP threshold after a full-scale decision less the LP offset, 3 sigma | within 0.45 mV | -0.10 to +0.10 mV | tt, 30 samples | extracted | met |
| full_scale_shift_corners, no mismatch | within 0.45 mV | -0.034 mV | ss_cold | extracted | met |
| comparator_delay at 1 mV, both orders | at most 25 ns | 22.9 ns | ss_cold | extracted | met |
| tail_settling_d1, tail_settling_d7 | at most 5% | 0.31%, 0.021% | ff_hot, ss_cold | extracted bias | met |
| sampler_on_resistance | at most 200 ohm | 176 ohm | ss_cold | schematic | met |
| sampler_flatness | at most 60 ohm | 41 ohm | ss_cold | schematic | met |
| sampler_distortion, -0.5 dBFS at 461.5 kHz | at most -66 dB | -79.2 dB | ff_hot | schematic | met |
| hold_droop in a conversion | at most 0.25 LSB | 0.188 LSB | ff_hot | schematic | met |
| sampler_settling | at most 50 ns | 38.7 ns | ss_cold | schematic | met |
| dac_ratio, dac_settling | 1%, 15 ns | 0.51%, 10.0 ns | ss_cold | extracted core as load | met |
| dac_common_mode | at most 1 mV | 0.70 mV | tt | extracted core as load | met |
| dac_mismatch, the model's 30 samples | at most 0.5 LSB | 0.117 LSB | ff_hot sample 10 | model's front end, extracted core as load | met |

The comparator benches load each input with the array's plate capacitance at the corner (two cap_cmim squares with a side's area and edge). The sampler holds its droop in a conversion, and a plate held at a rail for 750 ns (static_droop_lsb, no row) drifts 1.5 LSB at ff_hot. In power against duty cycle (make duty, transistors at tt, commit c0f8653), bursts of four conversions draw 2.65 uW at 10% of the full rate, within 3.5% of the sum of the conversion energy, the power-down power and the wake energy (doc/datasheet.md).

signoff/comparator.toml signs the drawn blocks alone: zero DRC errors, an LVS match of the comparator and the bias, their capacitance extraction, and comparator_delay on the extracted comparator and bias (22.9 ns at ss_cold). It ends in SIGNOFF PASS. The comparator core is 192.6 um by 125.8 um (doc/comparator_layout.png).

Four planted faults are caught: the control raising ln one clock late fails logic_bench, the bias start-up branch drawn without its bias_en switch fails powerdown_current at ff_hot (6.13 uA), one device of the input pair's cross-quad wired to the other side fails the comparator's LVS, and one a-half of bit 7 drawn with 64 units instead of 128 fails dnl_typical in the model.

The blocks' shortest benches and adc_dc were run at the crossings of the ranges (doc/crossings.rst). At ss with 1.08 V and 85 C the 1 mV decision takes 27.5 ns against the 25 ns row, and the LP time constant stays over its 5 ns row there and with wcs passives at ff_hot. These cases stand in signoff/pending.

### CPU time

CI took 1638 s of wall time and 11910 CPU-s on 8 cores in the run of commit cdaff24, alone on the machine, and 1868 s in the run of 4bc655a with make cpu's three runs beside it. make cpu ran every bench once at tt for this tree and for commit 577d138 side by side (doc/cpu.csv), and CI's CPU estimate of this tree is 0.772 of that of 577d138, against the plan's 0.40. The whole-converter benches, the offset search and the model were each made cheaper (doc/failures.rst, "CI over its CPU budget"), and ci_cpu stays in signoff/pending with the figures of each attempt.

## Using the repository

You need the tools of the chip machine: ngspice 45 with the IHP SG13G2 models under $PDK_ROOT, Icarus Verilog 13, KLayout's Python module in the interpreter that $PYTHON_EXE names, Magic and Netgen (which signoff runs for LVS and extraction), OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. The project does not contain signoff, and its checks are never copied or wrapped here. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make demo` | builds the logic image and the drawn blocks, converts eight DC levels, each a quarter LSB either side, with the whole converter on transistors at the typical corner, converts the same sixteen levels through the converter model, and prints each code against its ideal value (one core, about 15 minutes) |
| `make layout` | draws the comparator core and the bias with the kit's PCells into build/layout/ |
| `make test` | builds the logic image and the layout, runs the pytest tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make crossings` | runs each block's shortest bench at the four crossings of the ranges, and adc_dc at ss_hot, and writes doc/crossings_table.rst (outside CI, about 45 CPU-minutes) |
| `make duty` | simulates the power, sleep and duty benches at tt and writes doc/duty.csv, power against duty cycle (outside CI, about 70 CPU-minutes) |
| `make cpu` | runs each bench once at tt for this tree and for a base commit (BASE, default 577d138) unpacked beside it, alternating the two, CPU_JOBS at once (default 4), and writes doc/cpu.csv with CI's CPU estimate for each tree and their ratio (outside CI, about 130 CPU-minutes) |
| `make offset-bisect` | runs the offset search and the former bisection on the 30 mismatch samples at tt and at the three corners, and writes doc/offset_search.csv with the difference of each threshold (outside CI) |
| `make solver_ab` | runs the whole-converter decks at the reference solver setting and at reltol=1e-3 at the three corners and compares every code and the plate difference before each strobe (outside CI, about 100 CPU-minutes) |
| `make population` | runs the model on 60 mismatch samples at each of ff_hot and ss_cold at seed 7, another seed than CI's, and writes doc/population.csv with each run's figures and the reason of every run that gave no value (outside CI, about 4 CPU-hours) |

CI runs `.ci/run`, which installs what it uses and calls `make test`.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| layout/ | the KLayout script that draws the comparator core and the bias, sized from cells/ |
| rtl/ | conversion control, its co-simulation wrapper and its testbench |
| benches/ | ngspice decks and command benches |
| model/ | the converter model and its block runs |
| measure/ | the SNDR, SFDR, ENOB, DNL and INL measurements, and the readers of the benches' records and figures |
| flow/ | the OpenROAD configuration, constraints and script of the conversion control |
| signoff/ | configurations, the locked limits copy, the crossings configuration and the pending list |
| doc/ | datasheet, design review, design failures, crossings, the records of attempts on a row out of reach (doc/attempts/), and the plots with their generator doc/plots.py |
| tests/ | pytest tests, with cases/ and faults/ |

In simulation the logic runs inside ngspice through d_cosim on Icarus, from the same RTL. Its wrapper has one input vector and two output vectors, because ngspice's Icarus bridge hangs on a port wider than 32 bits. The outputs reach the analog blocks through bridges with 100 ps edges.

The converter's top, cells/sar_adc.spice, is included by the whole-converter decks rather than listed in signoff/sar.toml, because a listed parent would hide the drawn blocks inside it.
