* Comparator offset in both preamplifier modes

* Each transient runs clocks c1 to c9 of a conversion. The input is held at v_lp up to
* c8 and at v_ln from c8 on. D6 (strobe at the end of c7) gives the low-power decision
* and D7 (end of c9) the low-noise one, so both searches advance on every run.

* The first run is at 0 V with a probe step of 2 mV on D1 and D2, and reads the
* preamplifier's output difference before the strobes. The probe gives the low-power
* gain, and each output difference over that gain places the second run close to its
* threshold. From there each search steps with doubling steps until its decision flips,
* and then bisects to 20 uV. A threshold is reported only when decisions on both sides
* of it were simulated within +-48 mV.

* The charge tolerance is cut from its default so that the solver follows the latch's
* regeneration. With the default, steps far longer than the regeneration time constant
* freeze or ring the latch near its threshold, which gives wrong decisions and ends runs
* with "timestep too small".
.option chgtol=1e-16 trtol=15

.param period=71.4n t1=5n lag=1n
.param v_lp=0 v_ln=0 v_probe=2m
.param t4={t1+3*period} t8={t1+7*period}
.param t2={t1+period} t9={t1+8*period}
.csparam t_probe={t1+2.5*period-2n}
.csparam t_before_lp={t1+6.5*period-2n}
.csparam t_before_ln={t1+8.5*period-2n}
.csparam t_read_lp={t1+7*period-1n}
.csparam t_read_ln={t1+9*period-1n}
.csparam t_stop={t1+9*period}
.csparam dvdd_level={dvdd}
.csparam probe_level={v_probe}

* supplies, with an on-chip bypass capacitor on avdd
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
XCbypass avdd avss cap_cmim w=30u l=30u
vavss avss 0 0

* bias
xb avdd avss bias_en vbp bias
vben bias_en_s 0 {dvdd}
rben bias_en_s bias_en 50

* input, stepped with the DAC at the starts of c4 and c8
vinp inp_s 0 pwl(0 {vref/2+(v_lp+v_probe)/2} {t4+lag} {vref/2+(v_lp+v_probe)/2} {t4+lag+1n} {vref/2+v_lp/2}
+ {t8+lag} {vref/2+v_lp/2} {t8+lag+1n} {vref/2+v_ln/2})
vinn inn_s 0 pwl(0 {vref/2-(v_lp+v_probe)/2} {t4+lag} {vref/2-(v_lp+v_probe)/2} {t4+lag+1n} {vref/2-v_lp/2}
+ {t8+lag} {vref/2-v_lp/2} {t8+lag+1n} {vref/2-v_ln/2})
rinp inp_s inp 500
rinn inn_s inn 500
XCap inp avss cap_cmim w=38.3u l=38.3u
XCan inn avss cap_cmim w=38.3u l=38.3u

* clock, rising edges at t1 + k*period
vclk clk_s 0 pulse(0 {dvdd} {t1-0.5n} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50

* controls, each 1 ns after its rising clock edge
ven en_s 0 pwl(0 0 {t1+lag} 0 {t1+lag+1n} {dvdd})
ren en_s en 50
vrst rst_s 0 pwl(0 0 {t1+lag} 0 {t1+lag+1n} {dvdd} {t2+lag} {dvdd} {t2+lag+1n} 0
+ {t8+lag} 0 {t8+lag+1n} {dvdd} {t9+lag} {dvdd} {t9+lag+1n} 0)
rrst rst_s rst 50
vln ln_s 0 pwl(0 0 {t8+lag} 0 {t8+lag+1n} {dvdd})
rln ln_s ln 50
vcmp cmp_en_s 0 pwl(0 0 {t2+lag} 0 {t2+lag+1n} {dvdd} {t8+lag} {dvdd} {t8+lag+1n} 0
+ {t9+lag} 0 {t9+lag+1n} {dvdd})
rcmp cmp_en_s cmp_en 50

xdut avdd avss vbp inp inn clk cmp_en en ln rst dec comparator
XCdec dec avss cparasitic c=5f

.control
set noaskquit
save dec xdut.outp xdut.outn

* search state in volts
let range = 48m
let resolution = 20u
let first_step = 0.32m
let run = 0
let running = 1
let lp_try = 0
let ln_try = 0
let lp_low = -range
let lp_high = range
let ln_low = -range
let ln_high = range
let lp_seen = 0
let ln_seen = 0
let lp_step = first_step
let ln_step = first_step
let lp_halving = 0
let ln_halving = 0
let lp_failed = 0
let ln_failed = 0

while running
  * run the sequence at both trial inputs
  set lp_text = "$&lp_try"
  set ln_text = "$&ln_try"
  alterparam v_lp = $lp_text
  alterparam v_ln = $ln_text
  reset
  tran 1n $&t_stop
  let pre_out = v(xdut.outp) - v(xdut.outn)
  meas tran m_dec_lp find v(dec) at=$&t_read_lp
  meas tran m_dec_ln find v(dec) at=$&t_read_ln
  meas tran m_probe find pre_out at=$&t_probe
  meas tran m_before_lp find pre_out at=$&t_before_lp
  meas tran m_before_ln find pre_out at=$&t_before_ln
  set dec_lp_text = "$&m_dec_lp"
  set dec_ln_text = "$&m_dec_ln"
  set probe_text = "$&m_probe"
  set before_lp_text = "$&m_before_lp"
  set before_ln_text = "$&m_before_ln"
  destroy all
  setplot const

  * keep the closest decision on each side, dec high meaning above the threshold
  let lp_above = $dec_lp_text gt dvdd_level/2
  let ln_above = $dec_ln_text gt dvdd_level/2
  if lp_above
    let lp_high = lp_high + (lp_try - lp_high)*(lp_try lt lp_high)
    let lp_seen = lp_seen + 2*(lp_seen lt 2)
  else
    let lp_low = lp_low + (lp_try - lp_low)*(lp_try gt lp_low)
    let lp_seen = lp_seen + (lp_seen ne 1)*(lp_seen ne 3)
  end
  if ln_above
    let ln_high = ln_high + (ln_try - ln_high)*(ln_try lt ln_high)
    let ln_seen = ln_seen + 2*(ln_seen lt 2)
  else
    let ln_low = ln_low + (ln_try - ln_low)*(ln_try gt ln_low)
    let ln_seen = ln_seen + (ln_seen ne 1)*(ln_seen ne 3)
  end
  echo "run $&run: $&lp_try V in low-power mode above $&lp_above, $&ln_try V in low-noise mode above $&ln_above"

  * a threshold beyond an end of the range fails its search
  let lp_failed = (lp_try ge range)*(1 - lp_above) + (lp_try le -range)*lp_above
  let ln_failed = (ln_try ge range)*(1 - ln_above) + (ln_try le -range)*ln_above

  if run eq 0
    * estimate both thresholds from the preamplifier outputs
    let gain = ($probe_text - $before_lp_text)/probe_level
    if gain lt 1
      let gain = 5
    end
    let lp_next = -$before_lp_text/gain
    let ln_next = -$before_ln_text/gain
    echo "run 0: low-power gain $&gain, estimates $&lp_next V and $&ln_next V"
    alterparam v_probe = 0
  else
    * step towards the threshold with doubling steps, then bisect
    let lp_next = lp_try + lp_step*(1 - 2*lp_above)
    if lp_halving + (lp_seen eq 3)*((lp_next le lp_low) + (lp_next ge lp_high) + (lp_step gt (lp_high - lp_low)/2))
      let lp_halving = 1
      let lp_next = (lp_low + lp_high)/2
    end
    let lp_step = 2*lp_step
    let ln_next = ln_try + ln_step*(1 - 2*ln_above)
    if ln_halving + (ln_seen eq 3)*((ln_next le ln_low) + (ln_next ge ln_high) + (ln_step gt (ln_high - ln_low)/2))
      let ln_halving = 1
      let ln_next = (ln_low + ln_high)/2
    end
    let ln_step = 2*ln_step
  end

  * stay inside the range
  let lp_try = lp_next + (range - lp_next)*(lp_next gt range) - (range + lp_next)*(lp_next lt -range)
  let ln_try = ln_next + (range - ln_next)*(ln_next gt range) - (range + ln_next)*(ln_next lt -range)

  let lp_done = (lp_seen eq 3)*(lp_high - lp_low le resolution)
  let ln_done = (ln_seen eq 3)*(ln_high - ln_low le resolution)
  let run = run + 1
  let running = (1 - lp_done*ln_done)*(1 - lp_failed)*(1 - ln_failed)*(run lt 20)
end

* report only when both searches closed with decisions on each side
if lp_done*ln_done
  let offset_lp = (lp_low + lp_high)/2*1000
  let offset_ln = (ln_low + ln_high)/2*1000
  let shift = offset_ln - offset_lp
  echo "offset_mv = $&offset_ln"
  echo "offset_lp_mv = $&offset_lp"
  echo "shift_mv = $&shift"
else
  echo "search failed after $&run runs, low-power $&lp_low to $&lp_high V, low-noise $&ln_low to $&ln_high V"
end
.endc

.end
