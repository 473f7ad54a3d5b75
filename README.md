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

RESULTS_TABLE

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
