* Comparator fixture of the offset searches

* The charge tolerance is cut from its default so that the solver follows the latch's
* regeneration. With the default, steps far longer than the regeneration time constant
* freeze or ring the latch near its threshold, which gives wrong decisions and ends runs
* with "timestep too small".
.option chgtol=1e-15 trtol=15

* KLU and the charge tolerance of 1e-15 cut a run of the extracted core from 37 to 22
* CPU-seconds at tt, with the thresholds within the resolution of the search. A relative
* tolerance of 1e-3 halved it again, but one of 30 samples then stopped with a time step too
* small during a regeneration.
.option klu

.param period=71.4n t1=5n lag=1n
.param v_kick=450m
.param v_after_minus=0 v_after_plus=0 v_lp=0 v_ln=0 v_probe=2m
.param t2={t1+period} t3={t1+2*period} t4={t1+3*period} t5={t1+4*period}
.param t6={t1+5*period} t7={t1+6*period} t8={t1+7*period} t9={t1+8*period}
.csparam t_before_d2={t1+2.5*period-2n}
.csparam t_before_d4={t1+4.5*period-2n}
.csparam t_before_d5={t1+5.5*period-2n}
.csparam t_before_d6={t1+6.5*period-2n}
.csparam t_before_d7={t1+8.5*period-2n}
.csparam t_strobe_d2={t1+2.5*period}
.csparam t_strobe_d4={t1+4.5*period}
.csparam t_strobe_d6={t1+6.5*period}
.csparam t_strobe_d7={t1+8.5*period}
.csparam t_read_d2={t1+3*period-1n}
.csparam t_read_d4={t1+5*period-1n}
.csparam t_read_d6={t1+7*period-1n}
.csparam t_read_d7={t1+9*period-1n}
.csparam t_stop={t1+9*period}
.csparam dvdd_level={dvdd}
.csparam avdd_level={vdd}
.csparam probe_level={v_probe}

* Every transient runs with a 0.25 ns step ceiling, about the latch's regeneration time
* constant at ff_hot. Under the 1 ns ceiling that the print step gives, the steps grew to
* 1 ns while a latch rose towards its split, and mismatch samples at ff_hot stopped with a
* time step too small on avdd.
.csparam step_ceiling=0.25n

* supplies, with an on-chip bypass capacitor on avdd
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
XCbypass avdd avss cap_cmim w=30u l=30u
vavss avss 0 0

* bias
xb avdd avss bias_en vbp bias
vben bias_en_s 0 {dvdd}
rben bias_en_s bias_en 50

* differential input, stepped with the DAC at the starts of c3 to c8
vdiff diff 0 pwl(0 {-v_kick}
+ {t3+lag} {-v_kick} {t3+lag+1n} {v_after_minus}
+ {t4+lag} {v_after_minus} {t4+lag+1n} {v_kick}
+ {t5+lag} {v_kick} {t5+lag+1n} {v_after_plus}
+ {t6+lag} {v_after_plus} {t6+lag+1n} {v_lp+v_probe}
+ {t7+lag} {v_lp+v_probe} {t7+lag+1n} {v_lp}
+ {t8+lag} {v_lp} {t8+lag+1n} {v_ln})
binp inp_s 0 v={vref/2+v(diff)/2}
binn inn_s 0 v={vref/2-v(diff)/2}
rinp inp_s inp 500
rinn inn_s inn 500

* array plate on each input, 2732 um2 of plates and their fringe, so that it follows the
* corner's MIM capacitance
XCapa inp avss cap_cmim w=37.34u l=37.34u
XCapb inp avss cap_cmim w=37.34u l=37.34u
XCana inn avss cap_cmim w=37.34u l=37.34u
XCanb inn avss cap_cmim w=37.34u l=37.34u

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
