Sampler on-resistance, settling, hold droop and plate capacitance testbench

.param track=142.857n
.param hold=60n
.param step={hold+track}
.param edge=100p
.param itest=20u
.param tdroop={10*step+hold}
.param cycle={track+760n}
.param tmove={tdroop+4*cycle}
.param tstop={tmove+track+100n}

.csparam tstop={tstop}

* supplies and reference
Vsupply supply 0 {vdd}
Rsupply supply avdd 1
Rground avss 0 1
Vvref vref_source 0 {vref}
Rvref vref_source vref 10

* sample from the logic's bridge, 100 ps edges
* Ten on-resistance windows, each a 60 ns hold and a 143 ns track, then four droop cycles
* of 143 ns track and 760 ns hold, then one track and hold with the first DAC move.
Vsample sample_drive 0 pwl(0 0
+ {hold} 0 {hold+edge} {dvdd} {step} {dvdd} {step+edge} 0
+ {step+hold} 0 {step+hold+edge} {dvdd} {2*step} {dvdd} {2*step+edge} 0
+ {2*step+hold} 0 {2*step+hold+edge} {dvdd} {3*step} {dvdd} {3*step+edge} 0
+ {3*step+hold} 0 {3*step+hold+edge} {dvdd} {4*step} {dvdd} {4*step+edge} 0
+ {4*step+hold} 0 {4*step+hold+edge} {dvdd} {5*step} {dvdd} {5*step+edge} 0
+ {5*step+hold} 0 {5*step+hold+edge} {dvdd} {6*step} {dvdd} {6*step+edge} 0
+ {6*step+hold} 0 {6*step+hold+edge} {dvdd} {7*step} {dvdd} {7*step+edge} 0
+ {7*step+hold} 0 {7*step+hold+edge} {dvdd} {8*step} {dvdd} {8*step+edge} 0
+ {8*step+hold} 0 {8*step+hold+edge} {dvdd} {9*step} {dvdd} {9*step+edge} 0
+ {9*step+hold} 0 {9*step+hold+edge} {dvdd} {10*step} {dvdd} {10*step+edge} 0
+ {tdroop} 0 {tdroop+edge} {dvdd} {tdroop+track} {dvdd} {tdroop+track+edge} 0
+ {tdroop+cycle} 0 {tdroop+cycle+edge} {dvdd} {tdroop+cycle+track} {dvdd} {tdroop+cycle+track+edge} 0
+ {tdroop+2*cycle} 0 {tdroop+2*cycle+edge} {dvdd} {tdroop+2*cycle+track} {dvdd} {tdroop+2*cycle+track+edge} 0
+ {tdroop+3*cycle} 0 {tdroop+3*cycle+edge} {dvdd} {tdroop+3*cycle+track} {dvdd} {tdroop+3*cycle+track+edge} 0
+ {tmove} 0 {tmove+edge} {dvdd} {tmove+track} {dvdd} {tmove+track+edge} 0)
Rsample sample_drive sample 50

* differential input
* On-resistance windows: the p side steps up by 0.1 V a window from 0 V and the n side down
* from 0.9 V, moved 10 ns into each hold. In the droop cycles the input moves to the far
* rail 10 ns into each hold, with the p side held at 0.9 V, 0 V, 0.45 V and 0.45 V. Last,
* the p side is held at 0.9 V and the input again goes to the far rail.
Vinp_wave vinp_source 0 pwl(0 0
+ {step+10n} 0 {step+12n} 0.1 {2*step+10n} 0.1 {2*step+12n} 0.2
+ {3*step+10n} 0.2 {3*step+12n} 0.3 {4*step+10n} 0.3 {4*step+12n} 0.4
+ {5*step+10n} 0.4 {5*step+12n} 0.5 {6*step+10n} 0.5 {6*step+12n} 0.6
+ {7*step+10n} 0.6 {7*step+12n} 0.7 {8*step+10n} 0.7 {8*step+12n} 0.8
+ {9*step+10n} 0.8 {9*step+12n} 0.9
+ {tdroop+track+10n} 0.9 {tdroop+track+12n} 0
+ {tdroop+cycle+track+10n} 0 {tdroop+cycle+track+12n} 0.9
+ {tdroop+2*cycle-50n} 0.9 {tdroop+2*cycle-48n} 0.45 {tdroop+2*cycle+track+10n} 0.45 {tdroop+2*cycle+track+12n} 0
+ {tdroop+3*cycle-50n} 0 {tdroop+3*cycle-48n} 0.45 {tdroop+3*cycle+track+10n} 0.45 {tdroop+3*cycle+track+12n} 0.9
+ {tmove+track+10n} 0.9 {tmove+track+12n} 0)
Vinn_wave vinn_source 0 pwl(0 0.9
+ {step+10n} 0.9 {step+12n} 0.8 {2*step+10n} 0.8 {2*step+12n} 0.7
+ {3*step+10n} 0.7 {3*step+12n} 0.6 {4*step+10n} 0.6 {4*step+12n} 0.5
+ {5*step+10n} 0.5 {5*step+12n} 0.4 {6*step+10n} 0.4 {6*step+12n} 0.3
+ {7*step+10n} 0.3 {7*step+12n} 0.2 {8*step+10n} 0.2 {8*step+12n} 0.1
+ {9*step+10n} 0.1 {9*step+12n} 0
+ {tdroop+track+10n} 0 {tdroop+track+12n} 0.9
+ {tdroop+cycle+track+10n} 0.9 {tdroop+cycle+track+12n} 0
+ {tdroop+2*cycle-50n} 0 {tdroop+2*cycle-48n} 0.45 {tdroop+2*cycle+track+10n} 0.45 {tdroop+2*cycle+track+12n} 0.9
+ {tdroop+3*cycle-50n} 0.9 {tdroop+3*cycle-48n} 0.45 {tdroop+3*cycle+track+10n} 0.45 {tdroop+3*cycle+track+12n} 0
+ {tmove+track+10n} 0 {tmove+track+12n} 0.9)
Rinp vinp_source vinp 500
Rinn vinn_source vinn 500

* test current through each closed switch
* In each on-resistance window the plate draws +20 uA from 60 ns to 100 ns and -20 uA from 100 ns
* to 140 ns. The drop from input to plate, read at the end of each, changes by 40 uA times
* the on-resistance, and the plate's own slope has settled out by then.
Itest_p topp avss pwl(0 0
+ {hold+60n} 0 {hold+61n} {itest} {hold+100n} {itest} {hold+101n} {-itest} {hold+140n} {-itest} {hold+141n} 0
+ {step+hold+60n} 0 {step+hold+61n} {itest} {step+hold+100n} {itest} {step+hold+101n} {-itest} {step+hold+140n} {-itest} {step+hold+141n} 0
+ {2*step+hold+60n} 0 {2*step+hold+61n} {itest} {2*step+hold+100n} {itest} {2*step+hold+101n} {-itest} {2*step+hold+140n} {-itest} {2*step+hold+141n} 0
+ {3*step+hold+60n} 0 {3*step+hold+61n} {itest} {3*step+hold+100n} {itest} {3*step+hold+101n} {-itest} {3*step+hold+140n} {-itest} {3*step+hold+141n} 0
+ {4*step+hold+60n} 0 {4*step+hold+61n} {itest} {4*step+hold+100n} {itest} {4*step+hold+101n} {-itest} {4*step+hold+140n} {-itest} {4*step+hold+141n} 0
+ {5*step+hold+60n} 0 {5*step+hold+61n} {itest} {5*step+hold+100n} {itest} {5*step+hold+101n} {-itest} {5*step+hold+140n} {-itest} {5*step+hold+141n} 0
+ {6*step+hold+60n} 0 {6*step+hold+61n} {itest} {6*step+hold+100n} {itest} {6*step+hold+101n} {-itest} {6*step+hold+140n} {-itest} {6*step+hold+141n} 0
+ {7*step+hold+60n} 0 {7*step+hold+61n} {itest} {7*step+hold+100n} {itest} {7*step+hold+101n} {-itest} {7*step+hold+140n} {-itest} {7*step+hold+141n} 0
+ {8*step+hold+60n} 0 {8*step+hold+61n} {itest} {8*step+hold+100n} {itest} {8*step+hold+101n} {-itest} {8*step+hold+140n} {-itest} {8*step+hold+141n} 0
+ {9*step+hold+60n} 0 {9*step+hold+61n} {itest} {9*step+hold+100n} {itest} {9*step+hold+101n} {-itest} {9*step+hold+140n} {-itest} {9*step+hold+141n} 0)
Itest_n topn avss pwl(0 0
+ {hold+60n} 0 {hold+61n} {itest} {hold+100n} {itest} {hold+101n} {-itest} {hold+140n} {-itest} {hold+141n} 0
+ {step+hold+60n} 0 {step+hold+61n} {itest} {step+hold+100n} {itest} {step+hold+101n} {-itest} {step+hold+140n} {-itest} {step+hold+141n} 0
+ {2*step+hold+60n} 0 {2*step+hold+61n} {itest} {2*step+hold+100n} {itest} {2*step+hold+101n} {-itest} {2*step+hold+140n} {-itest} {2*step+hold+141n} 0
+ {3*step+hold+60n} 0 {3*step+hold+61n} {itest} {3*step+hold+100n} {itest} {3*step+hold+101n} {-itest} {3*step+hold+140n} {-itest} {3*step+hold+141n} 0
+ {4*step+hold+60n} 0 {4*step+hold+61n} {itest} {4*step+hold+100n} {itest} {4*step+hold+101n} {-itest} {4*step+hold+140n} {-itest} {4*step+hold+141n} 0
+ {5*step+hold+60n} 0 {5*step+hold+61n} {itest} {5*step+hold+100n} {itest} {5*step+hold+101n} {-itest} {5*step+hold+140n} {-itest} {5*step+hold+141n} 0
+ {6*step+hold+60n} 0 {6*step+hold+61n} {itest} {6*step+hold+100n} {itest} {6*step+hold+101n} {-itest} {6*step+hold+140n} {-itest} {6*step+hold+141n} 0
+ {7*step+hold+60n} 0 {7*step+hold+61n} {itest} {7*step+hold+100n} {itest} {7*step+hold+101n} {-itest} {7*step+hold+140n} {-itest} {7*step+hold+141n} 0
+ {8*step+hold+60n} 0 {8*step+hold+61n} {itest} {8*step+hold+100n} {itest} {8*step+hold+101n} {-itest} {8*step+hold+140n} {-itest} {8*step+hold+141n} 0
+ {9*step+hold+60n} 0 {9*step+hold+61n} {itest} {9*step+hold+100n} {itest} {9*step+hold+101n} {-itest} {9*step+hold+140n} {-itest} {9*step+hold+141n} 0)

* device under test, loaded by the array with its bottom plates in the sampling state
xsampler avdd avss vref sample vinp vinn topp topn sampler
xdac vref avss topp topn low low low low low low low low low
+ move low low low low low low low low cdac
Vlow low 0 0

* first DAC move, bit 8 down on the p side, 71.4 ns after the last sampling edge
Vmove move_drive 0 pwl(0 0 {tmove+track+71.4n} 0 {tmove+track+71.4n+edge} {dvdd})
Rmove move_drive move 50

* second sampler whose plates are stepped in hold, for its plate-side capacitance
xprobe avdd avss vref sample probe_inp probe_inn probe_topp probe_topn sampler
Vprobe_common probe_common 0 0.45
Rprobe_inp probe_common probe_inp 500
Rprobe_inn probe_common probe_inn 500
Vprobe_p probe_topp 0 pwl(0 0.35 {tdroop+track+100n} 0.35 {tdroop+track+102n} 0.55)
Vprobe_n probe_topn 0 pwl(0 0.35 {tdroop+track+100n} 0.35 {tdroop+track+102n} 0.55)

.control
save v(vinp) v(vinn) v(topp) v(topn) i(Vprobe_p) i(Vprobe_n)
tran 0.2n $&tstop 0 1n uic
let lsb = 1.76e-3
let track = 142.857e-9
let hold = 60e-9
let step = hold + track
let itest = 20e-6
let tdroop = 10 * step + hold
let cycle = track + 760e-9
let tmove = tdroop + 4 * cycle

* on-resistance at each level
let drop_p = v(vinp) - v(topp)
let drop_n = v(vinn) - v(topn)
let ron_p_max = 0
let ron_p_min = 1e9
let ron_n_max = 0
let ron_n_min = 1e9
let k = 0
while k lt 10
  let at_plus = k * step + hold + 99e-9
  let at_minus = k * step + hold + 139e-9
  meas tran m_p_plus find drop_p at=$&at_plus
  meas tran m_p_minus find drop_p at=$&at_minus
  meas tran m_n_plus find drop_n at=$&at_plus
  meas tran m_n_minus find drop_n at=$&at_minus
  let r_p = (m_p_plus - m_p_minus) / (2 * itest)
  let r_n = (m_n_plus - m_n_minus) / (2 * itest)
  let level_p = 0.1 * k
  let level_n = 0.9 - 0.1 * k
  echo "on-resistance: p side $&r_p ohm at $&level_p V, n side $&r_n ohm at $&level_n V"
  if r_p gt ron_p_max
    let ron_p_max = r_p
  end
  if r_p lt ron_p_min
    let ron_p_min = r_p
  end
  if r_n gt ron_n_max
    let ron_n_max = r_n
  end
  if r_n lt ron_n_min
    let ron_n_min = r_n
  end
  let k = k + 1
end
let ron_ohm = ron_p_max
if ron_n_max gt ron_ohm
  let ron_ohm = ron_n_max
end
let ron_var_ohm = ron_p_max - ron_p_min
if ron_n_max - ron_n_min gt ron_var_ohm
  let ron_var_ohm = ron_n_max - ron_n_min
end
echo "ron_ohm = $&ron_ohm"
echo "ron_var_ohm = $&ron_var_ohm"

* settle of the full-scale step in the second droop cycle's track phase
let error = abs(v(topp) - v(topn) - v(vinp) + v(vinn))
let track_start = tdroop + cycle
let track_end = track_start + track
let late = (error gt 0.25 * lsb) * (time ge track_start) * (time le track_end)
let last_out = vecmax(late * time)
meas tran m_error_end find error at=$&track_end
if m_error_end lt 0.25 * lsb
  let settle_ns = (last_out - track_start) * 1e9
  echo "settle_ns = $&settle_ns"
else
  echo "top plates not settled at the end of the track phase, error $&m_error_end V"
end

* droop over 750 ns of each hold, both sides
let worst = 0
let k = 0
while k lt 4
  let open = tdroop + k * cycle + track + 5e-9
  let close = tdroop + k * cycle + track + 750e-9
  meas tran m_p_open find v(topp) at=$&open
  meas tran m_p_close find v(topp) at=$&close
  meas tran m_n_open find v(topn) at=$&open
  meas tran m_n_close find v(topn) at=$&close
  let droop_p = abs(m_p_close - m_p_open)
  let droop_n = abs(m_n_close - m_n_open)
  let droop = 0.5 * (droop_p + droop_n + abs(droop_p - droop_n))
  echo "droop in cycle $&k: $&droop V"
  let worst = 0.5 * (worst + droop + abs(worst - droop))
  let k = k + 1
end
let droop_lsb = worst / lsb
echo "droop_lsb = $&droop_lsb"

* droop from the sampling edge to the first DAC move, plates held at the rails
let open = tmove + track + 5e-9
let close = tmove + track + 71e-9
meas tran m_p_open find v(topp) at=$&open
meas tran m_p_close find v(topp) at=$&close
meas tran m_n_open find v(topn) at=$&open
meas tran m_n_close find v(topn) at=$&close
let droop_p = abs(m_p_close - m_p_open)
let droop_n = abs(m_n_close - m_n_open)
let droop_first_move_lsb = 0.5 * (droop_p + droop_n + abs(droop_p - droop_n)) / lsb
echo "droop_first_move_lsb = $&droop_first_move_lsb"
let after = tmove + track + 90e-9
meas tran m_p_move find v(topp) at=$&after
let move_step = m_p_close - m_p_move
echo "first DAC move: p plate stepped by $&move_step V"

* plate-side capacitance from the charge of a 0.2 V step in hold
let from = tdroop + track + 90e-9
let to = tdroop + track + 140e-9
meas tran m_charge_p integ i(Vprobe_p) from=$&from to=$&to
meas tran m_charge_n integ i(Vprobe_n) from=$&from to=$&to
let cap_p = abs(m_charge_p) / 0.2 * 1e15
let cap_n = abs(m_charge_n) / 0.2 * 1e15
echo "plate-side capacitance: p side $&cap_p fF, n side $&cap_n fF"
let plate_cap_ff = 0.5 * (cap_p + cap_n + abs(cap_p - cap_n))
echo "plate_cap_ff = $&plate_cap_ff"
.endc

.end
