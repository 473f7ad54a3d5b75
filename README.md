# hydel-sar

hydel-sar is a 10-bit, 1 MS/s fully differential charge-redistribution SAR ADC hard macro on IHP SG13G2 for a duty-cycled neural-sensor chip. The input is sampled on the top plates of two split binary-weighted cap_cmim arrays through transmission gates. A two-mode preamplifier ahead of a StrongARM latch decides the six MSBs in low-power (LP) mode and the four LSBs in low-noise (LN) mode. It is reset when it changes mode and shuts down between conversions. A beta-multiplier bias with a start-up branch feeds the preamplifier, and the conversion control is SystemVerilog on sg13g2_stdcell. The macro sleeps between bursts and gives a valid first code about 1.05 us after its power-down pin is released.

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
| vinp, vinn | in | differential input, 1.8 Vpp differential around 0.45 V (each side 0 to 0.9 V) |
| vref | in | 0.9 V reference, decoupled on the macro by 12 pF |
| avdd, avss | supply | analog supply 1.08 to 1.32 V, and ground |
| dvdd, dvss | supply | logic supply at the same level, and ground |
| clk | in | 14 MHz clock, 14 clocks a conversion |
| pd | in | power-down, high to sleep, asynchronous |
| code[9:0] | out | result, offset binary; code 512 covers 0 to +1 LSB (1 LSB = 1.758 mV differential) |
| valid | out | high for the clock in which a new code is presented |

A conversion takes clocks c0 to c13. The input is tracked in c0 and c1 and sampled at the rising edge of c2. The six MSBs are decided in c2 to c7 in LP mode, the preamplifier is switched to LN mode under reset in c8, and the four LSBs are decided in c9 to c12. The code is presented with valid in c13. After pd falls, the first conversion starts one to two clocks later.

## Results

Every figure below is from the schematic (no block is drawn yet), from one `signoff run signoff/sar.toml` of the CI run (.ci/run on a clean clone, 18 minutes on 8 cores), and is the worst over the corners that its row names: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, passives wcs) and ff_hot (1.32 V, 85 C, passives bcs). Offset and mode shift are mean and 3 sigma over 30 mismatch samples at tt. The model rows have no figure until the converter model exists. Open rows are listed with their reasons in signoff/pending.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| conversion_typical, code error of eight DC levels | at most 1 LSB | 0.48 LSB | tt | met |
| conversion, the same at every corner | at most 1 LSB | 23.5 LSB | ff_hot (0.31 at ss_cold) | open: line gain 5.1% high |
| wake_up, release to first settled code | at most 1.2 us | 1.068 us | every corner | met |
| active_power at 1 MS/s | at most 180 uW | 15.0 uW | tt | met |
| powerdown_current | at most 2 uA | 0.24 uA | ff_hot | met |
| powerdown_current_stretch | at most 0.2 uA | 0.0049 uA | tt | met (stretch) |
| bias_startup | at most 120 ns | 91.5 ns | ss_cold | met |
| noise_low_noise_mode, estimate from .noise | at most 200 uV rms | 187 uV rms | ff_hot | met |
| offset, 3 sigma | within 15 mV | 4.19 mV | tt, 30 samples | met |
| mode_shift, 3 sigma | within 0.9 mV | 0.54 mV | tt, 30 samples | met |
| sndr, dnl, model agreement | 57 dB, 0.9 LSB, 1 and 2 LSB | none | model | open: model not built |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | Icarus | met |
| flow_violations, setup and hold slack | 0, at least 0 ns | 0, 3.61 ns, 0.136 ns | slow and fast, 5% derate | met |

The project's own rows carry active power, power-down current, offset and mode shift to every corner (without mismatch), and hold the blocks:

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| active_power_corners | at most 180 uW | 28.6 uW | ff_hot | met |
| powerdown_current_corners | at most 2 uA | 0.24 uA | ff_hot | met |
| offset_corners, mode_shift_corners, no mismatch | within 15 mV, within 0.9 mV | 0.004 mV, 0.008 mV | every corner | met |
| preamp_gain | at least 5 | 5.18 | ss_cold | met |
| gain_match, LN against LP | at most 5% | 5.35% | ff_hot | open |
| cm_match, LN against LP | at most 20 mV | 23.1 mV | ff_hot | open |
| preamp_settling, LP time constant | at most 5 ns | 5.04 ns | ss_cold | open |
| comparator_delay at 1 mV | at most 25 ns | 17.3 ns | ss_cold | met |
| tail_settling_d1, tail_settling_d7 | at most 5% | 0.14%, 0.05% | ss_cold | met |
| sampler_on_resistance | at most 200 ohm | 1474 ohm | ss_cold | open |
| sampler_flatness | at most 60 ohm | 1390 ohm | ss_cold | open |
| hold_droop | at most 0.25 LSB | 2.40 LSB | ff_hot | open |
| sampler_settling | at most 50 ns | 14.0 ns | ss_cold | met |
| dac_ratio, dac_settling, dac_common_mode | 1%, 15 ns, 1 mV | 0.59%, 11.0 ns, 0.018 mV | worst corner | met |

Two planted faults are caught: the control raising ln one clock late fails logic_bench, and the bias start-up branch without its bias_en switch draws 6.1 uA in power-down at ff_hot and fails powerdown_current.

## Using the repository

You need the tools of the chip machine: ngspice 45 with the IHP SG13G2 models under $PDK_ROOT, Icarus Verilog 13, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. The project does not contain signoff, and its checks are never copied or wrapped here. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make demo` | converts eight DC levels with the whole converter on transistors at the typical corner and prints each code against its ideal value |
| `make test` | builds the logic image, runs the pytest tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending |

CI runs `.ci/run`, which installs what it uses and calls `make test`.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | conversion control, its co-simulation wrapper and its testbench |
| benches/ | ngspice decks and command benches |
| model/ | record reading and the measurements of the whole-converter benches |
| signoff/ | configuration, the locked limits copy and the pending list |
| doc/ | design review and design failures |
| tests/ | pytest tests, with cases/ and faults/ |

In simulation the logic runs inside ngspice through d_cosim on Icarus, from the same RTL. Its wrapper has one input vector and two output vectors, because ngspice's Icarus bridge hangs on a port wider than 32 bits. The outputs reach the analog blocks through bridges with 100 ps edges.
