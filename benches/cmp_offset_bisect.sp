* Comparator offset, mode shift and memory by bisection

* Each transient runs clocks c1 to c9 of a conversion, with four decision slots that are
* searched together. D1 decides -450 mV, and D2 at v_after_minus gives the low-power
* threshold after it. D3 decides +450 mV, and D4 at v_after_plus gives the threshold after
* that. D5 and D6 at v_lp give the low-power offset, read at D6. From c8 on the input is
* v_ln, and D7 gives the low-noise offset after the mode change.

* The first run has every trial at 0 V and a probe step of 2 mV on D5 alone, and reads the
* preamplifier's output difference before the strobes. The probe gives the low-power gain,
* and each output difference over that gain places the second run close to its threshold.
* From there each search steps with doubling steps until its decision flips, and then
* bisects to 20 uV. A threshold is reported only when decisions on both sides of it were
* simulated within +-48 mV.

.include benches/common/offset_fixture.inc

.control
set noaskquit
save dec xdut.outp xdut.outn

* search state in volts, one entry a slot: after minus, after plus, low power, low noise
let range = 48m
let resolution = 20u
let first_step = 0.32m
let zero = vector(4)*0
let trial = zero
let low = zero - range
let high = zero + range
let seen_above = zero
let seen_below = zero
let step = zero + first_step
let halving = zero
let above = zero
let before = zero
let run = 0
let running = 1
let failed = 0
let closed = 0

while running
  * run the sequence at the trial inputs
  let trial_a = trial[0]
  let trial_b = trial[1]
  let trial_c = trial[2]
  let trial_d = trial[3]
  set text_a = "$&trial_a"
  set text_b = "$&trial_b"
  set text_c = "$&trial_c"
  set text_d = "$&trial_d"
  alterparam v_after_minus = $text_a
  alterparam v_after_plus = $text_b
  alterparam v_lp = $text_c
  alterparam v_ln = $text_d
  reset
  tran 1n $&t_stop 0 $&step_ceiling
  let pre_out = v(xdut.outp) - v(xdut.outn)
  meas tran m_dec_d2 find v(dec) at=$&t_read_d2
  meas tran m_dec_d4 find v(dec) at=$&t_read_d4
  meas tran m_dec_d6 find v(dec) at=$&t_read_d6
  meas tran m_dec_d7 find v(dec) at=$&t_read_d7
  meas tran m_out_d2 find pre_out at=$&t_before_d2
  meas tran m_out_d4 find pre_out at=$&t_before_d4
  meas tran m_out_d5 find pre_out at=$&t_before_d5
  meas tran m_out_d6 find pre_out at=$&t_before_d6
  meas tran m_out_d7 find pre_out at=$&t_before_d7
  set texts = ( "$&m_dec_d2" "$&m_dec_d4" "$&m_dec_d6" "$&m_dec_d7" "$&m_out_d2" "$&m_out_d4" "$&m_out_d5" "$&m_out_d6" "$&m_out_d7" )
  destroy all
  setplot const

  * keep the closest decision on each side, dec high meaning above the threshold
  let above[0] = $texts[1] gt dvdd_level/2
  let above[1] = $texts[2] gt dvdd_level/2
  let above[2] = $texts[3] gt dvdd_level/2
  let above[3] = $texts[4] gt dvdd_level/2
  let high = high + (trial - high)*(trial lt high)*above
  let low = low + (trial - low)*(trial gt low)*(1 - above)
  let seen_above = seen_above + above - seen_above*above
  let seen_below = seen_below + (1 - above) - seen_below*(1 - above)
  echo "run $&run: trials $&trial V, above $&above"

  * a threshold beyond an end of the range fails its search
  let beyond = (trial ge range)*(1 - above) + (trial le -range)*above
  let failed = vecmax(beyond)

  if run eq 0
    * estimate the thresholds from the preamplifier outputs
    let gain = ($texts[7] - $texts[8])/probe_level
    if gain lt 1
      let gain = 5
    end
    let before[0] = $texts[5]
    let before[1] = $texts[6]
    let before[2] = $texts[8]
    let before[3] = $texts[9]
    let next = -before/gain
    echo "run 0: low-power gain $&gain, estimates $&next V"
    alterparam v_probe = 0
  else
    * step towards each threshold with doubling steps, then bisect
    let next = trial + step*(1 - 2*above)
    let both = seen_above*seen_below
    let outside = (next le low) + (next ge high) + (step gt (high - low)/2)
    let halving = (halving + both*outside) gt 0
    let next = next*(1 - halving) + (low + high)/2*halving
    let step = 2*step
  end

  * stay inside the range
  let trial = next + (range - next)*(next gt range) - (range + next)*(next lt -range)

  let closed = vecmin(seen_above*seen_below*((high - low) le resolution))
  let run = run + 1
  let running = (1 - closed)*(1 - failed)*(run lt 20)
end

* report only when every search closed with decisions on each side
if closed
  let middle = (low + high)/2*1000
  let after_minus = middle[0]
  let after_plus = middle[1]
  let offset_lp = middle[2]
  let offset_ln = middle[3]
  let shift = offset_ln - offset_lp
  let memory = (after_minus - after_plus)/2
  echo "offset_mv = $&offset_ln"
  echo "offset_lp_mv = $&offset_lp"
  echo "shift_mv = $&shift"
  echo "after_minus_mv = $&after_minus"
  echo "after_plus_mv = $&after_plus"
  echo "memory_mv = $&memory"
  echo "search_runs = $&run"
else
  echo "search failed after $&run runs, from $&low V to $&high V"
end
.endc

.end
