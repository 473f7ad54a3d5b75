# hydel-sar datasheet

hydel-sar is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on IHP SG13G2 for duty-cycled neural sensing. It samples on the top plates of two split binary cap_cmim arrays through bootstrapped T switches, decides the six MSBs with its two-mode preamplifier in low-power (LP) mode and the four LSBs in low-noise (LN) mode, and sleeps between bursts with a leakage of nanoamperes at room temperature.

## Key parameters

Minimum, typical and maximum are taken over the three corners tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, wcs passives) and ff_hot (1.32 V, 85 C, bcs passives), and over mismatch where a run has samples. Every figure comes from the signoff run of signoff/sar.toml in the CI run recorded in the README (commit 4bc655a, clean clone, 1868 s). Typical is tt, and for the model rows tt without mismatch (the dnl_typical run); the model's 31 runs are 10 mismatch samples at each corner and that one. The level says what was simulated: "model" is the converter model fed by block runs at the same corner and sample, "extracted core" is a transistor run with the comparator and bias extracted from their layout and the sampler and array as schematics, and "extracted" is the drawn comparator alone.

| Parameter | Min | Typ | Max | Unit | Run and level |
|---|---|---|---|---|---|
| Resolution | | 10 | | bit | |
| Conversion rate | | 1 | | MS/s | 14 MHz clock, 14 clocks a conversion |
| Full-scale range, differential | 1.746 | 1.758 | 1.761 | Vpp | model's transitions 0/1 to 1022/1023, 31 runs; model |
| SNDR, -0.5 dBFS at 490 kHz | 60.5 | 61.0 | 61.1 | dB | model, 10 mismatch samples a corner (min at ff_hot sample 6) |
| SFDR, the same sine | 72.1 | 79.8 | 83.0 | dB | model, 31 runs |
| ENOB | 9.76 | 9.84 | 9.85 | bit | model, 31 runs |
| DNL, largest magnitude | 0.10 | 0.10 | 0.47 | LSB | model, 31 runs; max at ff_hot sample 6 |
| INL, largest magnitude | 0.17 | 0.19 | 0.64 | LSB | model, 31 runs |
| Comparator noise, LN mode | 162.9 | 162.9 | 172.7 | uV rms | cmp_noise, estimate from .noise, latch referred through the gain at the strobe; extracted core |
| Comparator noise, LP mode | 280 | 310 | 323 | uV rms | cmp_noise, estimate from .noise, latch referred through the gain at the strobe; extracted core |
| Comparator offset, 3 sigma | -3.74 | | +3.93 | mV | cmp_offset, 30 samples at tt; extracted |
| Mode shift (LN less LP offset), 3 sigma | -0.73 | | +0.57 | mV | cmp_offset, 30 samples at tt; extracted |
| Analog power at 1 MS/s | 17.9 | 25.4 | 44.8 | uW | power bench at ss_cold, tt and ff_hot; extracted core |
| Power-down current | 0.002 | 0.008 | 0.29 | uA | sleep bench with the clock running, ss_cold, tt, ff_hot; extracted core |
| Wake-up to the first settled code | | 1.068 | | us | wake bench, the same at every corner; extracted core |
| Input load while tracking, each side | 3.98 | 4.39 | 4.81 | pF | model's front end, plate capacitance; schematic array and sampler |

The DNL row of the specification (0.9 LSB) and the SNDR row (57 dB, stretch 59 dB) are met in every sample. The model reads its bit steps as a conversion moves them. A transistor conversion at each corner confirmed that bit 8 moves as 256 units within 0.025 LSB (doc/failures.rst). On adc_dc's sixteen conversions at tt the model's codes sit one or two above the transistors' at the highest levels and one below at the lowest (model_agreement_mean 0.75 LSB, max 2 LSB, at its limit), because the model has no term for the input pair's charge at the sampled level. signoff/pending holds the open rows with their analysis.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, each side 0 to 0.9 V around 0.45 V |
| vref | in | 0.9 V reference, decoupled on the macro by about 12 pF |
| avdd, avss | supply | analog supply, 1.08 to 1.32 V, and ground |
| dvdd, dvss | supply | logic supply at the same level, and ground |
| clk | in | 14 MHz clock |
| pd | in | power-down, high to sleep, asynchronous |
| code[9:0] | out | result, offset binary; code 512 covers 0 to +1 LSB |
| valid | out | high for the clock in which a new code is presented |

## Timing

A conversion takes clocks c0 to c13 of 71.4 ns. The input is tracked in c0 and c1 and sampled at the rising edge of c2. The DAC moves on each rising edge and the latch fires on each falling edge.

| Clock | Work |
|---|---|
| c0, c1 | track; the preamplifier wakes in c1, held in reset |
| c2 to c7 | decisions D1 to D6 in LP mode |
| c8 | LN mode switched in under reset while the DAC settles from D6 |
| c9 to c12 | decisions D7 to D10 in LN mode |
| c13 | code presented with valid high, preamplifier off |

After each decision the preamplifier is also reset from the latch until 7 ns (ff_hot) to 13 ns (ss_cold) after the next rising edge, so that every decision starts from equal drains and outputs. The latch decides a 1 mV input in at most 22.9 ns after the falling edge at the three corners (cmp_delay, extracted), which leaves about 13 ns before the logic captures dec.

After pd falls, the first conversion starts one to two clocks later and tracks in c1 alone, because the sampler holds in power-down to keep its bootstrap capacitors charged. The first code is presented 1.068 us after the release at every corner.

## Input range and load

The parasitic capacitance on each top plate (comparator input, sampler and wiring) is seen by the sampled input but not by the DAC steps, so the converter's gain is about 2% high and the full-scale range is 1.746 to 1.761 Vpp in the model. A -0.5 dBFS sine (0.850 V peak) stays inside it at every corner. While tracking, each input sees its array of about 4.4 pF through a T switch of at most 176 ohm (ss_cold), with no DC input current.

## Power against duty cycle

In a burst the macro draws the energy of its conversions (25.4 pJ each at tt), and a wake and first conversion of 24.2 pJ. Between bursts it draws 9.1 nW at tt. The average power of bursts of four conversions is therefore

P = (24.2 pJ + 3 x 25.4 pJ + 9.1 nW x t_sleep) / t_frame,

which make duty checks by simulating three frames whole at tt on transistors (extracted core, make duty on commit c0f8653):

| Frame | Conversion rate | Simulated | Sum of the parts |
|---|---|---|---|
| 39.3 us | 10.2% of 1 MS/s | 2.65 uW | 2.56 uW |
| 19.3 us | 20.7% | 5.38 uW | 5.20 uW |
| 9.3 us | 42.9% | 11.15 uW | 10.77 uW |

The sum is 3.4% low at each point, because the power bench's average conversion energy is taken over conversions after the first. doc/duty.csv holds the figures, written by make duty.

## Plots

The plots are made by doc/plots.py from the records of one model run of the CI run of commit 4bc655a and from make duty.

![Spectrum](spectrum.png)

The model's spectrum at ff_hot, mismatch sample 6, the run with the lowest SNDR and the largest DNL.

![DNL and INL](linearity.png)

DNL and INL of the same run from a code histogram of 2^20 samples, with its largest DNL at code 768. The spikes every 16 codes are the LP code edges, which move against the LN edges by the sample's mode shift.

![Power against duty cycle](duty.png)

Power against conversion rate in bursts of four at tt.

![Comparator core](comparator_layout.png)

The drawn comparator core, 192.6 um by 125.8 um, with its common-centroid input pair in the middle of the top row.
