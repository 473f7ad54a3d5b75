Sampler on-resistance, settling, hold droop and plate capacitance testbench

.param clock={1/14e6}
.param track={2*clock}
.param hold=60n
.param window={hold+track}
.param edge=100p
.param itest=20u
.param start={3*window}
.param period={13*clock}
.param tstop={start+3*period+10.5*clock+5n}
.param section=0

.csparam clock={clock}
.csparam window={window}
.csparam start={start}
.csparam period={period}
.csparam tstop={tstop}
.csparam dvdd={dvdd}

* supplies and reference
Vsupply supply 0 {vdd}
Rsupply supply avdd 1
Rground avss 0 1
Vvref vref_source 0 {vref}
Rvref vref_source vref 10

* The plate capacitance is taken from a second sampler alone in a first short transient,
* because a second sampler beside the first would double the CPU time of the main one.
.if (section == 0)

* sampler held from power-up, its plates stepped by 0.2 V
xprobe avdd avss vref probe_sample probe_inp probe_inn probe_topp probe_topn sampler
Vprobe_low probe_low 0 0
Rprobe_sample probe_low probe_sample 50
Vprobe_common probe_common 0 0.45
Rprobe_inp probe_common probe_inp 500
Rprobe_inn probe_common probe_inn 500
Vprobe_p probe_topp 0 pwl(0 0.35 50n 0.35 52n 0.55)
Vprobe_n probe_topn 0 pwl(0 0.35 50n 0.35 52n 0.55)

.else

* sample from the logic's bridge, 100 ps edges
* Three on-resistance windows of a 60 ns hold and a 143 ns track. The hold after the last
* window is the static droop hold, then three conversions each track for two clocks and
* hold for eleven, with their sampling edges at start plus multiples of period.
Vsample sample_drive 0 pwl(0 0
+ {hold} 0 {hold+edge} {dvdd} {window} {dvdd} {window+edge} 0
+ {window+hold} 0 {window+hold+edge} {dvdd} {2*window} {dvdd} {2*window+edge} 0
+ {2*window+hold} 0 {2*window+hold+edge} {dvdd} {start} {dvdd} {start+edge} 0
+ {start+period-track} 0 {start+period-track+edge} {dvdd} {start+period} {dvdd} {start+period+edge} 0
+ {start+2*period-track} 0 {start+2*period-track+edge} {dvdd} {start+2*period} {dvdd} {start+2*period+edge} 0
+ {start+3*period-track} 0 {start+3*period-track+edge} {dvdd} {start+3*period} {dvdd} {start+3*period+edge} 0)
Rsample sample_drive sample 50

* differential input
* Each window tracks two levels a side, 67 ns apart, so that the p side is read at 0.1, 0.2,
* 0.3, 0.4, 0.45 and 0.9 V and the n side at 0.8, 0.7, 0.6, 0.5, 0.45 and 0 V. The
* conversions hold -FS, +FS and mid-scale, and 10 ns into each hold the input moves to the
* rails, the p side to 0 V and the n side to 0.9 V, so that a plate at either end of the
* range sees its input side at either rail. The static hold keeps +FS and moves to the same
* rails, which is the full-scale step that conversion 1 tracks.
Vinp_wave vinp_source 0 pwl(0 0.1
+ {hold+67n} 0.1 {hold+69n} 0.2
+ {window+10n} 0.2 {window+12n} 0.3 {window+hold+67n} 0.3 {window+hold+69n} 0.4
+ {2*window+10n} 0.4 {2*window+12n} 0.45 {2*window+hold+67n} 0.45 {2*window+hold+69n} 0.9
+ {start+10n} 0.9 {start+12n} 0
+ {start+2*period-track-20n} 0 {start+2*period-track-18n} 0.9
+ {start+2*period+10n} 0.9 {start+2*period+12n} 0
+ {start+3*period-track-20n} 0 {start+3*period-track-18n} 0.45
+ {start+3*period+10n} 0.45 {start+3*period+12n} 0)
Vinn_wave vinn_source 0 pwl(0 0.8
+ {hold+67n} 0.8 {hold+69n} 0.7
+ {window+10n} 0.7 {window+12n} 0.6 {window+hold+67n} 0.6 {window+hold+69n} 0.5
+ {2*window+10n} 0.5 {2*window+12n} 0.45 {2*window+hold+67n} 0.45 {2*window+hold+69n} 0
+ {start+10n} 0 {start+12n} 0.9
+ {start+2*period-track-20n} 0.9 {start+2*period-track-18n} 0
+ {start+2*period+10n} 0 {start+2*period+12n} 0.9
+ {start+3*period-track-20n} 0.9 {start+3*period-track-18n} 0.45
+ {start+3*period+10n} 0.45 {start+3*period+12n} 0.9)
Rinp vinp_source vinp 500
Rinn vinn_source vinn 500

* test current through each closed switch
* For each level the plate draws +20 uA for 20 ns and then -20 uA for 20 ns, from 25 ns and
* from 87 ns into the track. The drop from input to plate and the current in the source
* resistor are read at the end of each, and the on-resistance is the ratio of their
* changes, which holds while the plate is still settling.
Itest_p topp avss pwl(0 0
+ {hold+25n} 0 {hold+26n} {itest} {hold+45n} {itest} {hold+46n} {-itest} {hold+65n} {-itest} {hold+66n} 0
+ {hold+87n} 0 {hold+88n} {itest} {hold+107n} {itest} {hold+108n} {-itest} {hold+127n} {-itest} {hold+128n} 0
+ {window+hold+25n} 0 {window+hold+26n} {itest} {window+hold+45n} {itest} {window+hold+46n} {-itest} {window+hold+65n} {-itest} {window+hold+66n} 0
+ {window+hold+87n} 0 {window+hold+88n} {itest} {window+hold+107n} {itest} {window+hold+108n} {-itest} {window+hold+127n} {-itest} {window+hold+128n} 0
+ {2*window+hold+25n} 0 {2*window+hold+26n} {itest} {2*window+hold+45n} {itest} {2*window+hold+46n} {-itest} {2*window+hold+65n} {-itest} {2*window+hold+66n} 0
+ {2*window+hold+87n} 0 {2*window+hold+88n} {itest} {2*window+hold+107n} {itest} {2*window+hold+108n} {-itest} {2*window+hold+127n} {-itest} {2*window+hold+128n} 0)
Itest_n topn avss pwl(0 0
+ {hold+25n} 0 {hold+26n} {itest} {hold+45n} {itest} {hold+46n} {-itest} {hold+65n} {-itest} {hold+66n} 0
+ {hold+87n} 0 {hold+88n} {itest} {hold+107n} {itest} {hold+108n} {-itest} {hold+127n} {-itest} {hold+128n} 0
+ {window+hold+25n} 0 {window+hold+26n} {itest} {window+hold+45n} {itest} {window+hold+46n} {-itest} {window+hold+65n} {-itest} {window+hold+66n} 0
+ {window+hold+87n} 0 {window+hold+88n} {itest} {window+hold+107n} {itest} {window+hold+108n} {-itest} {window+hold+127n} {-itest} {window+hold+128n} 0
+ {2*window+hold+25n} 0 {2*window+hold+26n} {itest} {2*window+hold+45n} {itest} {2*window+hold+46n} {-itest} {2*window+hold+65n} {-itest} {2*window+hold+66n} 0
+ {2*window+hold+87n} 0 {2*window+hold+88n} {itest} {2*window+hold+107n} {itest} {2*window+hold+108n} {-itest} {2*window+hold+127n} {-itest} {2*window+hold+128n} 0)

* device under test, loaded by the array
xsampler avdd avss vref sample vinp vinn topp topn sampler
xdac vref avss topp topn up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cdac

* array bits from the logic's bridge, written in the control section
Vup8 up8_drive 0 pwl(0 0 1 0)
Vup7 up7_drive 0 pwl(0 0 1 0)
Vup6 up6_drive 0 pwl(0 0 1 0)
Vup5 up5_drive 0 pwl(0 0 1 0)
Vup4 up4_drive 0 pwl(0 0 1 0)
Vup3 up3_drive 0 pwl(0 0 1 0)
Vup2 up2_drive 0 pwl(0 0 1 0)
Vup1 up1_drive 0 pwl(0 0 1 0)
Vup0 up0_drive 0 pwl(0 0 1 0)
Vdn8 dn8_drive 0 pwl(0 0 1 0)
Vdn7 dn7_drive 0 pwl(0 0 1 0)
Vdn6 dn6_drive 0 pwl(0 0 1 0)
Vdn5 dn5_drive 0 pwl(0 0 1 0)
Vdn4 dn4_drive 0 pwl(0 0 1 0)
Vdn3 dn3_drive 0 pwl(0 0 1 0)
Vdn2 dn2_drive 0 pwl(0 0 1 0)
Vdn1 dn1_drive 0 pwl(0 0 1 0)
Vdn0 dn0_drive 0 pwl(0 0 1 0)
Rup8 up8_drive up8 50
Rup7 up7_drive up7 50
Rup6 up6_drive up6 50
Rup5 up5_drive up5 50
Rup4 up4_drive up4 50
Rup3 up3_drive up3 50
Rup2 up2_drive up2 50
Rup1 up1_drive up1 50
Rup0 up0_drive up0 50
Rdn8 dn8_drive dn8 50
Rdn7 dn7_drive dn7 50
Rdn6 dn6_drive dn6 50
Rdn5 dn5_drive dn5 50
Rdn4 dn4_drive dn4 50
Rdn3 dn3_drive dn3 50
Rdn2 dn2_drive dn2 50
Rdn1 dn1_drive dn1 50
Rdn0 dn0_drive dn0 50

.endif

.control
let lsb = 1.8 / 1024
let itest = 20e-6
let clock = $&clock
let track = 2 * clock
let hold = 60e-9
let edge = 100e-12

* conversions: held difference, and the clocks after the sampling edge at which bits 8 to 0 move
compose level values (-0.9) 0.9 0
compose move values 1 2 3 4 5 6 8 9 10
let conversions = length(level)

* code of an ideal SAR for each held level
let code = floor(level / lsb + 512)
let code = code * (code ge 0)
let code = code - (code - 1023) * (code gt 1023)
echo "sampler: conversion codes $&code"

* plate-side capacitance from the charge of the 0.2 V step
save i(Vprobe_p) i(Vprobe_n)
tran 0.2n 100n 0 2n uic
meas tran m_charge_p integ i(Vprobe_p) from=40n to=90n
meas tran m_charge_n integ i(Vprobe_n) from=40n to=90n
let cap_p = abs(m_charge_p) / 0.2 * 1e15
let cap_n = abs(m_charge_n) / 0.2 * 1e15
echo "plate-side capacitance: p side $&cap_p fF, n side $&cap_n fF"
let plate_cap_ff = max(cap_p, cap_n)
echo "plate_cap_ff = $&plate_cap_ff"

* switch to the main circuit
alterparam section=1
reset

* write each bit's up and dn waveforms
* Array bit b follows decision D(9-b), which is bit b+1 of the code. dn rises when the
* decision is high and up when it is low, at the bit's clock edge, and both fall with the
* next track.
let points = 2 + 8 * conversions
foreach bit 8 7 6 5 4 3 2 1 0
  let b = $bit
  let decision = floor(code / 2^(b + 1)) - 2 * floor(code / 2^(b + 2))
  let up_wave = vector(points) * 0
  let dn_wave = vector(points) * 0
  let j = 0
  while j lt conversions
    let sampled = $&start + (j + 1) * $&period
    let rise = sampled + move[8 - b] * clock
    let fall = sampled + 11 * clock
    let k = 2 + 8 * j
    let up_wave[k] = rise
    let dn_wave[k] = rise
    let up_wave[k + 2] = rise + edge
    let up_wave[k + 3] = $&dvdd * (1 - decision[j])
    let dn_wave[k + 2] = rise + edge
    let dn_wave[k + 3] = $&dvdd * decision[j]
    let up_wave[k + 4] = fall
    let up_wave[k + 5] = up_wave[k + 3]
    let dn_wave[k + 4] = fall
    let dn_wave[k + 5] = dn_wave[k + 3]
    let up_wave[k + 6] = fall + edge
    let dn_wave[k + 6] = fall + edge
    let j = j + 1
  end
  alter @vup{$bit}[pwl] = up_wave
  alter @vdn{$bit}[pwl] = dn_wave
end

save v(vinp) v(vinn) v(topp) v(topn) v(vinp_source) v(vinn_source)
tran 0.2n $&tstop 0 10n uic
let window = $&window
let start = $&start
let period = $&period

* check that each conversion holds its level
let held = v(vinp) - v(vinn)
let j = 0
while j lt conversions
  let sampled = start + (j + 1) * period
  meas tran m_level_held find held at=$&sampled
  if abs(m_level_held - level[j]) gt 0.01
    echo "conversion $&j holds $&m_level_held V, not the level its codes were written for"
    quit 1
  end
  let j = j + 1
end

* on-resistance at each level
let drop_p = v(vinp) - v(topp)
let drop_n = v(vinn) - v(topn)
let source_p = (v(vinp_source) - v(vinp)) / 500
let source_n = (v(vinn_source) - v(vinn)) / 500
compose level_p values 0.1 0.2 0.3 0.4 0.45 0.9
compose level_n values 0.8 0.7 0.6 0.5 0.45 0
let ron_max = 0
let ron_min = 1e9
let k = 0
while k lt 6
  let at_plus = floor(k / 2) * window + hold + 44.5e-9 + 62e-9 * (k - 2 * floor(k / 2))
  let at_minus = at_plus + 20e-9
  meas tran m_p_plus find drop_p at=$&at_plus
  meas tran m_p_minus find drop_p at=$&at_minus
  meas tran m_n_plus find drop_n at=$&at_plus
  meas tran m_n_minus find drop_n at=$&at_minus
  meas tran m_p_source_plus find source_p at=$&at_plus
  meas tran m_p_source_minus find source_p at=$&at_minus
  meas tran m_n_source_plus find source_n at=$&at_plus
  meas tran m_n_source_minus find source_n at=$&at_minus
  let r_p = (m_p_plus - m_p_minus) / (m_p_source_plus - m_p_source_minus)
  let r_n = (m_n_plus - m_n_minus) / (m_n_source_plus - m_n_source_minus)
  let at_p = level_p[k]
  let at_n = level_n[k]
  echo "on-resistance: p side $&r_p ohm at $&at_p V, n side $&r_n ohm at $&at_n V"
  let ron_max = max(ron_max, max(r_p, r_n))
  let ron_min = min(ron_min, min(r_p, r_n))
  let k = k + 1
end
let ron_ohm = ron_max
let ron_var_ohm = ron_max - ron_min
echo "ron_ohm = $&ron_ohm"
echo "ron_var_ohm = $&ron_var_ohm"

* settling of the full-scale steps that conversions 1 and 2 track
* Each is the last time that the plate difference leaves 0.25 LSB of the input difference.
let error = abs(v(topp) - v(topn) - v(vinp) + v(vinn))
let threshold = 0.25 * lsb
let settled_worst = 0
let j = 0
while j lt 2
  let track_start = start + (j + 1) * period - track
  let track_end = start + (j + 1) * period
  meas tran m_error_end find error at=$&track_end
  if m_error_end ge threshold
    echo "top plates not settled at the end of the track of conversion $&j, error $&m_error_end V"
    quit 1
  end
  meas tran m_settled when error=$&threshold fall=last from=$&track_start to=$&track_end
  let settled = (m_settled - track_start) * 1e9
  echo "conversion $&j tracks its full-scale step in $&settled ns"
  let settled_worst = max(settled_worst, settled)
  let j = j + 1
end
let settle_ns = settled_worst
echo "settle_ns = $&settle_ns"

* static droop over 750 ns of the first hold, +FS held and the input at the far rails
* Read from 15 ns, after the clamp has closed and the input has moved, and scaled to 750 ns.
let from = start + 15e-9
let to = start + 750e-9
meas tran m_p_from find v(topp) at=$&from
meas tran m_p_to find v(topp) at=$&to
meas tran m_n_from find v(topn) at=$&from
meas tran m_n_to find v(topn) at=$&to
let static_p = (m_p_to - m_p_from) * 750 / 735 / lsb
let static_n = (m_n_to - m_n_from) * 750 / 735 / lsb
echo "static droop: p plate at 0.9 V $&static_p LSB, n plate at 0 V $&static_n LSB"
let static_droop_lsb = max(abs(static_p), abs(static_n))
echo "static_droop_lsb = $&static_droop_lsb"

* droop in each conversion
* A plate's drift is read between DAC moves, from 15 ns after a move, when the array has
* settled (dac_settling), to 1 ns before the next move or to the D10 strobe. The rate of
* each interval is carried on across the next move, and the first is carried back to the
* sampling edge.
let settling = 15e-9
let before = 1e-9
let worst = 0
let worst_first = 0
let j = 0
while j lt conversions
  let sampled = start + (j + 1) * period
  let total_p = 0
  let total_n = 0
  let i = 0
  while i lt 10
    if i eq 0
      let opened = sampled + settling
      let carried = settling
    else
      let opened = sampled + move[i - 1] * clock + settling
      let carried = settling + before
    end
    if i lt 9
      let closed = sampled + move[i] * clock - before
    else
      let closed = sampled + 10.5 * clock
    end
    meas tran m_p_opened find v(topp) at=$&opened
    meas tran m_p_closed find v(topp) at=$&closed
    meas tran m_n_opened find v(topn) at=$&opened
    meas tran m_n_closed find v(topn) at=$&closed
    let drift_p = m_p_closed - m_p_opened
    let drift_n = m_n_closed - m_n_opened
    if i eq 0
      let rate_p = drift_p / (closed - opened)
      let rate_n = drift_n / (closed - opened)
    end
    let total_p = total_p + drift_p + rate_p * carried
    let total_n = total_n + drift_n + rate_n * carried
    let rate_p = drift_p / (closed - opened)
    let rate_n = drift_n / (closed - opened)
    if i eq 0
      let first_p = total_p / lsb
      let first_n = total_n / lsb
    end
    let i = i + 1
  end
  let total_p = total_p / lsb
  let total_n = total_n / lsb
  let held_code = code[j]
  echo "conversion $&j, code $&held_code: p plate $&total_p LSB ($&first_p before the first move), n plate $&total_n LSB ($&first_n before the first move)"
  let worst = max(worst, max(abs(total_p), abs(total_n)))
  let worst_first = max(worst_first, max(abs(first_p), abs(first_n)))
  let j = j + 1
end
echo "largest droop before the first DAC move $&worst_first LSB"
let droop_lsb = worst
echo "droop_lsb = $&droop_lsb"
.endc

.end
