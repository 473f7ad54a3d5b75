* Comparator offset, mode shift and memory

* Each transient runs clocks c1 to c9 of a conversion, with four decision slots that are
* searched together. D1 decides -450 mV, and D2 at v_after_minus gives the low-power
* threshold after it. D3 decides +450 mV, and D4 at v_after_plus gives the threshold after
* that. D5 and D6 at v_lp give the low-power offset, read at D6. From c8 on the input is
* v_ln, and D7 gives the low-noise offset after the mode change.

* The first run has every trial at 0 V and a probe step of 2 mV on D5 alone. The probe gives
* the low-power gain, and each preamplifier output difference over that gain places the
* second run at the preamplifier's own threshold, which still misses by the latch's offset.
* Later trials are placed from the time at which the latch raises done, which grows as the
* logarithm of one over its input imbalance. Each decision is mapped to
* z = side*exp((delay_ref - delay)/tau), nearly linear in the distance from the threshold.
* tau starts as a fixed share of the first run's decision time, so that it scales with the
* corner, and a slot's tau is raised whenever its threshold turns out farther than guessed.
* A slot with decisions on one side only steps past the nearest one by the distance that its
* two nearest z values give. A bracketed slot takes the zero of z between the bracket's ends,
* and a guess near an end places the trial at the resolution from that end. A threshold is
* reported only when decisions on both sides of it were simulated within 20 uV, inside
* +-48 mV, and no figure is printed when a transient stops early.

.include benches/common/offset_fixture.inc

.control
set noaskquit
save dec xdut.done xdut.outp xdut.outn

* search state in volts, one entry a slot: after minus, after plus, low power, low noise
let range = 48m
let resolution = 20u
let bet_span = 8u
let first_step = 0.32m
let least_step = 40u
let most_step = 8m
let tau_share = 0.022
let zero = vector(4)*0
let trial = zero
let low = zero - range
let high = zero + range
let lead_low = zero
let lead_high = zero
let weight_low = zero + 1
let weight_high = zero + 1
let far_low = zero - range
let far_high = zero + range
let lead_far_low = zero
let lead_far_high = zero
let seen_above = zero
let seen_below = zero
let seen_far_above = zero
let seen_far_below = zero
let step = zero + first_step
let kept_low = zero
let kept_high = zero
let to_low = zero
let to_high = zero
let above = zero
let delay = zero
let before = zero
let strobe = zero
let strobe[0] = t_strobe_d2
let strobe[1] = t_strobe_d4
let strobe[2] = t_strobe_d6
let strobe[3] = t_strobe_d7
let delay_ref = 0
let tau = 1
let run = 0
let running = 1
let failed = 0
let stopped = 0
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

  * a transient that ends early has no decisions to read
  let end_time = time[length(time) - 1]
  if end_time lt t_stop - 1p
    let stopped = 1
    echo "run $&run: the transient stopped at $&end_time s"
    destroy all
    setplot const
    break
  end

  * read the decisions, the preamplifier outputs and when each decision was made
  let pre_out = v(xdut.outp) - v(xdut.outn)
  let m_time_d2 = 0
  let m_time_d4 = 0
  let m_time_d6 = 0
  let m_time_d7 = 0
  meas tran m_dec_d2 find v(dec) at=$&t_read_d2
  meas tran m_dec_d4 find v(dec) at=$&t_read_d4
  meas tran m_dec_d6 find v(dec) at=$&t_read_d6
  meas tran m_dec_d7 find v(dec) at=$&t_read_d7
  meas tran m_out_d2 find pre_out at=$&t_before_d2
  meas tran m_out_d4 find pre_out at=$&t_before_d4
  meas tran m_out_d5 find pre_out at=$&t_before_d5
  meas tran m_out_d6 find pre_out at=$&t_before_d6
  meas tran m_out_d7 find pre_out at=$&t_before_d7
  let half = avdd_level/2
  meas tran m_time_d2 when v(xdut.done)=$&half rise=1 from=$&t_strobe_d2 to=$&t_read_d2
  meas tran m_time_d4 when v(xdut.done)=$&half rise=1 from=$&t_strobe_d4 to=$&t_read_d4
  meas tran m_time_d6 when v(xdut.done)=$&half rise=1 from=$&t_strobe_d6 to=$&t_read_d6
  meas tran m_time_d7 when v(xdut.done)=$&half rise=1 from=$&t_strobe_d7 to=$&t_read_d7
  set texts = ( "$&m_dec_d2" "$&m_dec_d4" "$&m_dec_d6" "$&m_dec_d7" "$&m_out_d2" "$&m_out_d4" "$&m_out_d5" "$&m_out_d6" "$&m_out_d7" "$&m_time_d2" "$&m_time_d4" "$&m_time_d6" "$&m_time_d7" )
  destroy all
  setplot const

  * keep the two closest decisions on each side, dec high meaning above the threshold
  let above[0] = $texts[1] gt dvdd_level/2
  let above[1] = $texts[2] gt dvdd_level/2
  let above[2] = $texts[3] gt dvdd_level/2
  let above[3] = $texts[4] gt dvdd_level/2
  let delay[0] = $texts[10] - strobe[0]
  let delay[1] = $texts[11] - strobe[1]
  let delay[2] = $texts[12] - strobe[2]
  let delay[3] = $texts[13] - strobe[3]

  * A slot whose flag never rose within its strobe was close to metastable, so it is given
  * the longest delay of its slot.
  let slot_length = t_read_d2 - t_strobe_d2
  let undecided = delay lt 0
  let delay = delay*(1 - undecided) + slot_length*undecided

  if run eq 0
    let delay_ref = mean(delay)
    let tau = zero + tau_share*delay_ref
  end
  let lead = delay_ref - delay

  * A trial set at the resolution from an end that fell on that end's side found the
  * threshold farther than its guess, so that slot's tau is raised.
  let missed = to_low*(1 - above) + to_high*above
  let tau = tau*(1 + 0.3*missed)

  let both_old = seen_above*seen_below
  let between_high = above*(trial gt high)*(trial lt far_high)
  let far_high = far_high + (trial - far_high)*between_high
  let lead_far_high = lead_far_high + (lead - lead_far_high)*between_high
  let seen_far_above = seen_far_above + (1 - seen_far_above)*between_high
  let between_low = (1 - above)*(trial lt low)*(trial gt far_low)
  let far_low = far_low + (trial - far_low)*between_low
  let lead_far_low = lead_far_low + (lead - lead_far_low)*between_low
  let seen_far_below = seen_far_below + (1 - seen_far_below)*between_low
  let nearer_high = above*(trial lt high)
  let far_high = far_high + (high - far_high)*nearer_high
  let lead_far_high = lead_far_high + (lead_high - lead_far_high)*nearer_high
  let seen_far_above = seen_far_above + (seen_above - seen_far_above)*nearer_high
  let high = high + (trial - high)*nearer_high
  let lead_high = lead_high + (lead - lead_high)*nearer_high
  let nearer_low = (1 - above)*(trial gt low)
  let far_low = far_low + (low - far_low)*nearer_low
  let lead_far_low = lead_far_low + (lead_low - lead_far_low)*nearer_low
  let seen_far_below = seen_far_below + (seen_below - seen_far_below)*nearer_low
  let low = low + (trial - low)*nearer_low
  let lead_low = lead_low + (lead - lead_low)*nearer_low
  let seen_above = seen_above + above - seen_above*above
  let seen_below = seen_below + (1 - above) - seen_below*(1 - above)
  echo "run $&run: trials $&trial V, above $&above, delays $&delay s"

  * An end kept for a second bracketed run has its weight halved (the Illinois rule), so
  * that the interpolation cannot stall against it.
  let kept_low = (kept_low + 1)*(1 - nearer_low)*both_old
  let kept_high = (kept_high + 1)*(1 - nearer_high)*both_old
  let weight_low = weight_low + (1 - weight_low)*nearer_low
  let weight_high = weight_high + (1 - weight_high)*nearer_high
  let weight_low = weight_low*(1 - 0.5*(kept_low ge 2))
  let weight_high = weight_high*(1 - 0.5*(kept_high ge 2))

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
    echo "run 0: low-power gain $&gain, estimates $&next V, tau $&tau s"
    alterparam v_probe = 0
  else
    * z of each end from its lead in decision time
    let z_low = 0 - exp(lead_low/tau)*weight_low
    let z_high = exp(lead_high/tau)*weight_high
    let z_far_low = 0 - exp(lead_far_low/tau)
    let z_far_high = exp(lead_far_high/tau)

    * bracketed: the zero of z between the ends
    let both = seen_above*seen_below
    let width = high - low
    let guess = low + width*(0 - z_low)/(z_high - z_low)

    * A guess near an end sets the trial at the resolution from that end, where it closes
    * the bracket whenever the threshold lies within the resolution of the end, even if
    * the guess itself was a little off.
    let gap_low = guess - low
    let gap_high = high - guess
    let near_low = gap_low le gap_high
    let to_low = both*near_low*(gap_low le (0.95*resolution + bet_span))
    let to_high = both*(1 - near_low)*(gap_high le (0.95*resolution + bet_span))
    let inside = guess + (low + 0.95*resolution - guess)*to_low + (high - 0.95*resolution - guess)*to_high

    * one side only: step past the nearest decision by the distance that z gives
    let nearest = high*seen_above + low*(1 - seen_above)
    let z_nearest = z_high*seen_above + z_low*(1 - seen_above)
    let farther = far_high*seen_above + far_low*(1 - seen_above)
    let z_farther = z_far_high*seen_above + z_far_low*(1 - seen_above)
    let seen_farther = seen_far_above*seen_above + seen_far_below*(1 - seen_above)
    let usable = seen_farther*(abs(z_farther) gt 1.05*abs(z_nearest))
    let reach = abs(z_nearest*(farther - nearest)/(z_farther - z_nearest + 1 - usable))
    let outside_step = usable*1.2*reach + (1 - usable)*step
    let outside_step = outside_step + (least_step - outside_step)*(outside_step lt least_step)
    let outside_step = outside_step + (most_step - outside_step)*(outside_step gt most_step)
    let outside = nearest + outside_step*(1 - 2*seen_above)
    let step = 2*step

    let next = both*inside + (1 - both)*outside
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
  let full_scale_shift = (after_minus + after_plus)/2 - offset_lp
  echo "offset_mv = $&offset_ln"
  echo "offset_lp_mv = $&offset_lp"
  echo "shift_mv = $&shift"
  echo "after_minus_mv = $&after_minus"
  echo "after_plus_mv = $&after_plus"
  echo "memory_mv = $&memory"
  echo "after_full_scale_shift_mv = $&full_scale_shift"
  echo "search_runs = $&run"
else
  echo "search failed after $&run runs, from $&low V to $&high V"
end
.endc

.end
