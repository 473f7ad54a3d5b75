* Comparator offset in both preamplifier modes by bisection

* Each transient runs clocks c1 to c9 of a conversion. The input is held at v_lp up to
* c8 and at v_ln from c8 on. D6 (strobe at the end of c7) gives the low-power decision
* and D7 (end of c9) the low-noise one, so both bisections advance on every run.

* The charge tolerance is cut from its default so that the solver follows the latch's
* regeneration. With the default, steps far longer than the regeneration time constant
* freeze or ring the latch near its threshold, which gives wrong decisions and ends runs
* with "timestep too small".
.option chgtol=1e-16 trtol=15

.param period=71.4n t1=5n lag=1n
.param v_lp=0 v_ln=0
.param t2={t1+period} t8={t1+7*period} t9={t1+8*period}
.csparam t_read_lp={t1+7*period-1n}
.csparam t_read_ln={t1+9*period-1n}
.csparam t_stop={t1+9*period}
.csparam dvdd_level={dvdd}

* supplies, with an on-chip bypass capacitor on avdd
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
XCbypass avdd avss cap_cmim w=30u l=30u
vavss avss 0 0

* bias
xb avdd avss bias_en vbp bias
vben bias_en_s 0 {dvdd}
rben bias_en_s bias_en 50

* input, stepped with the DAC at the start of c8
vinp inp_s 0 pwl(0 {vref/2+v_lp/2} {t8+lag} {vref/2+v_lp/2} {t8+lag+1n} {vref/2+v_ln/2})
vinn inn_s 0 pwl(0 {vref/2-v_lp/2} {t8+lag} {vref/2-v_lp/2} {t8+lag+1n} {vref/2-v_ln/2})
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
save dec

* bisection state, in volts
let range = 16m
let lp_low = -range
let lp_high = range
let ln_low = -range
let ln_high = range
let step = 0

while step < 12
  * run the sequence at both midpoints
  let lp_try = (lp_low + lp_high)/2
  let ln_try = (ln_low + ln_high)/2
  set lp_text = "$&lp_try"
  set ln_text = "$&ln_try"
  alterparam v_lp = $lp_text
  alterparam v_ln = $ln_text
  reset
  tran 1n $&t_stop
  meas tran t_dec_lp find v(dec) at=$&t_read_lp
  meas tran t_dec_ln find v(dec) at=$&t_read_ln
  set lp_text = "$&t_dec_lp"
  set ln_text = "$&t_dec_ln"
  destroy all

  * keep the halves that still hold the thresholds, dec high meaning above
  setplot const
  if $lp_text > dvdd_level/2
    let lp_high = lp_try
  else
    let lp_low = lp_try
  end
  if $ln_text > dvdd_level/2
    let ln_high = ln_try
  else
    let ln_low = ln_try
  end
  echo "step $&step: tried $&lp_try V in low-power and $&ln_try V in low-noise mode"
  let step = step + 1
end

* report only when both bisections closed inside the range
if lp_low > -range and lp_high < range and ln_low > -range and ln_high < range
  let offset_lp = (lp_low + lp_high)/2*1000
  let offset_ln = (ln_low + ln_high)/2*1000
  let shift = offset_ln - offset_lp
  echo "offset_mv = $&offset_ln"
  echo "offset_lp_mv = $&offset_lp"
  echo "shift_mv = $&shift"
else
  echo "bisection left the search range"
end
.endc

.end
