* Comparator delay at 1 mV overdrive in both preamplifier modes

* Each measured decision follows an opposite one that is one DAC step away, which is
* the harder case: D1 at 1 mV less the MSB step (450 mV) before D2 at +1 mV, and D7 at
* 1 mV less four LSB (7.03 mV) before D8 at +1 mV. The delay runs from the falling
* clock edge at 50% to dec at 50%.

* A tight charge tolerance lets the solver follow the latch's regeneration.
.option chgtol=1e-16 trtol=15

.param period=71.4n t1=20n lag=1n
.param v_step=1m v_lp_before={1m-450m} v_ln_before={1m-7.03m}
.param t2={t1+period} t3={t1+2*period} t8={t1+7*period} t9={t1+8*period}
.param t10={t1+9*period}
.csparam t_stop={t1+10*period}
.csparam half_period={period/2}
.csparam level={dvdd/2}

* supplies, with an on-chip bypass capacitor on avdd
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
XCbypass avdd avss cap_cmim w=30u l=30u
vavss avss 0 0

* bias
xb avdd avss bias_en vbp bias
vben bias_en_s 0 {dvdd}
rben bias_en_s bias_en 50

* input steps with the DAC at the starts of c3, c9 and c10
vinp inp_s 0 pwl(0 {vref/2+v_lp_before/2} {t3+lag} {vref/2+v_lp_before/2} {t3+lag+1n} {vref/2+v_step/2}
+ {t9+lag} {vref/2+v_step/2} {t9+lag+1n} {vref/2+v_ln_before/2}
+ {t10+lag} {vref/2+v_ln_before/2} {t10+lag+1n} {vref/2+v_step/2})
vinn inn_s 0 pwl(0 {vref/2-v_lp_before/2} {t3+lag} {vref/2-v_lp_before/2} {t3+lag+1n} {vref/2-v_step/2}
+ {t9+lag} {vref/2-v_step/2} {t9+lag+1n} {vref/2-v_ln_before/2}
+ {t10+lag} {vref/2-v_ln_before/2} {t10+lag+1n} {vref/2-v_step/2})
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
save clk dec
tran 1n $&t_stop

* measure D2 at the third falling clock edge and D8 at the tenth
meas tran t_strobe_lp when v(clk)=level fall=3
meas tran t_strobe_ln when v(clk)=level fall=10
meas tran t_dec_lp when v(dec)=level rise=1 td=$&t_strobe_lp
meas tran t_dec_ln when v(dec)=level rise=1 td=$&t_strobe_ln
let lp = (t_dec_lp - t_strobe_lp)*1e9
let ln = (t_dec_ln - t_strobe_ln)*1e9
let limit = half_period*1e9

* reject a rise that comes after the next rising edge, which belongs to a later decision
if lp < limit and ln < limit
  echo "delay_lp_ns = $&lp"
  echo "delay_ln_ns = $&ln"
  let larger = max(lp, ln)
  echo "delay_ns = $&larger"
else
  echo "a decision was wrong or did not settle before the next rising edge"
end
.endc

.end
