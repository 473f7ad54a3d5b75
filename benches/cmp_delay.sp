* Comparator delay at 1 mV overdrive in both preamplifier modes

* Each measured decision follows an opposite one that is one DAC step away, which is
* the harder case, in both orders. In LP, D2 at +1 mV follows D1 at 1 mV less the MSB step
* (450 mV), and D4 at -1 mV follows D3 at 450 mV less 1 mV. In LN, D8 and D10 do the same
* after decisions four LSB (7.03 mV) away. The delay runs from the falling clock edge at
* 50% to dec at 50%.

* A tight charge tolerance lets the solver follow the latch's regeneration.
.option chgtol=1e-16 trtol=15

.param period=71.4n t1=20n lag=1n
.param v_step=1m v_lp_before={450m-1m} v_ln_before={7.03m-1m}
.param t2={t1+period} t3={t1+2*period} t4={t1+3*period} t5={t1+4*period}
.param t8={t1+7*period} t9={t1+8*period} t10={t1+9*period} t11={t1+10*period} t12={t1+11*period}
.csparam t_stop={t1+12*period}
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

* differential input, stepped with the DAC at the starts of c3 to c5 and c9 to c12
vdiff diff 0 pwl(0 {-v_lp_before}
+ {t3+lag} {-v_lp_before} {t3+lag+1n} {v_step}
+ {t4+lag} {v_step} {t4+lag+1n} {v_lp_before}
+ {t5+lag} {v_lp_before} {t5+lag+1n} {-v_step}
+ {t9+lag} {-v_step} {t9+lag+1n} {-v_ln_before}
+ {t10+lag} {-v_ln_before} {t10+lag+1n} {v_step}
+ {t11+lag} {v_step} {t11+lag+1n} {v_ln_before}
+ {t12+lag} {v_ln_before} {t12+lag+1n} {-v_step})
binp inp_s 0 v={vref/2+v(diff)/2}
binn inn_s 0 v={vref/2-v(diff)/2}
rinp inp_s inp 500
rinn inn_s inn 500
* array plates, two squares a side with the area and edge of a side's cap_cmim
XCap1 inp avss cap_cmim w=37.34u l=37.34u
XCap2 inp avss cap_cmim w=37.34u l=37.34u
XCan1 inn avss cap_cmim w=37.34u l=37.34u
XCan2 inn avss cap_cmim w=37.34u l=37.34u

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

* measure D2 and D4 at the third and fifth falling clock edges, D8 and D10 at the tenth and twelfth
meas tran t_strobe_d2 when v(clk)=level fall=3
meas tran t_strobe_d4 when v(clk)=level fall=5
meas tran t_strobe_d8 when v(clk)=level fall=10
meas tran t_strobe_d10 when v(clk)=level fall=12
meas tran t_dec_d2 when v(dec)=level rise=1 td=$&t_strobe_d2
meas tran t_dec_d4 when v(dec)=level fall=1 td=$&t_strobe_d4
meas tran t_dec_d8 when v(dec)=level rise=1 td=$&t_strobe_d8
meas tran t_dec_d10 when v(dec)=level fall=1 td=$&t_strobe_d10
let lp_rise = (t_dec_d2 - t_strobe_d2)*1e9
let lp_fall = (t_dec_d4 - t_strobe_d4)*1e9
let ln_rise = (t_dec_d8 - t_strobe_d8)*1e9
let ln_fall = (t_dec_d10 - t_strobe_d10)*1e9
let limit = half_period*1e9
echo "LP: $&lp_rise ns rising after -449 mV, $&lp_fall ns falling after +449 mV"
echo "LN: $&ln_rise ns rising after -6.03 mV, $&ln_fall ns falling after +6.03 mV"

* reject a change that comes after the next rising edge, which belongs to a later decision
let lp = max(lp_rise, lp_fall)
let ln = max(ln_rise, ln_fall)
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
