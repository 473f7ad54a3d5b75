* Comparator noise, gain and time constant in both preamplifier modes

* The noise figures are estimates from .noise, since ngspice has no periodic noise
* analysis. The preamplifier's output noise is taken with the latch in reset, as in the
* high clock phase, and referred to the input through the DC gain. The latch's own noise
* comes from a second latch held in its integration phase. Its input-referred density is
* integrated over the integration window and referred to the comparator's input through
* the preamplifier's gain at the strobe, read in a transient through real high phases,
* because the preamplifier has not settled to its DC gain when the latch fires.

* The sources carry a DC value for the operating point, the AC and the noise analyses, and a
* waveform for the transient, which starts from the waveforms' values at time zero.

* The charge tolerance is cut so that the solver follows the latches' regeneration. At
* ngspice's own 1e-14, ss_cold sample 70015 stopped with a time step too small 16 ns after
* the first LN strobe. At 1e-16 the transient takes 1.4 times the CPU of 1e-15, with the
* gains at the strobe and the latch integration times within 0.1%.
.option chgtol=1e-15 trtol=15
.param ln_level=0
.param period=71.4n t1=5n lag=1n v_step=5m
.param t2={t1+period} t3={t1+2*period} t4={t1+3*period} t5={t1+4*period} t6={t1+5*period}
.csparam t_strobe_lp_minus={t3+period/2-0.5n}
.csparam t_strobe_lp_plus={t2+period/2-0.5n}
.csparam t_strobe_ln_minus={t6+period/2-0.5n}
.csparam t_strobe_ln_plus={t5+period/2-0.5n}
.csparam t_latch_lp={t2+period/2}
.csparam t_latch_ln={t5+period/2}
.csparam t_stop={t6+period/2}

* supplies
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vavss avss 0 0

* bias
xb avdd avss bias_en vbp bias
vben bias_en_s 0 {dvdd}
rben bias_en_s bias_en 50

* input at the top-plate common mode, through the source impedance
* In the transient the difference is +v_step in the first decision of each mode and -v_step
* in the second, each step placed 1 ns after its rising clock edge as the array moves.
vcm cm 0 {vref/2}
vin cm inp_s dc 0 ac 1 pwl(0 {-v_step} {t3+lag} {-v_step} {t3+lag+1n} {v_step}
+ {t5+lag} {v_step} {t5+lag+1n} {-v_step} {t6+lag} {-v_step} {t6+lag+1n} {v_step})
rinp inp_s inp 500 noisy=0
rinn cm inn 500 noisy=0

* array load on each input
* Two squares hold a side's cap_cmim area (2732 um2), so they follow the corner as the
* array does. The fixed part is the array's plate fringe beyond that of the two squares
* (84 fF) and the top-plate wiring inside and outside the array (46 fF).
XCap1 inp avss cap_cmim w=36.96u l=36.96u
XCap2 inp avss cap_cmim w=36.96u l=36.96u
XCapw inp avss cparasitic c=130f
XCan1 inn avss cap_cmim w=36.96u l=36.96u
XCan2 inn avss cap_cmim w=36.96u l=36.96u
XCanw inn avss cparasitic c=130f

* controls, as in the high phase of a decision clock for the small-signal analyses
* The transient runs an LP reset and two LP decisions, then an LN reset and two LN
* decisions, each control 1 ns after its rising clock edge as the logic drives it. The run
* ends at the second LN strobe. Taking cmp_en low 3 ns before the second LP strobe, to
* save its decision, kicked the preamplifier outputs by about 1 mV at ss_cold.
ven en_s 0 {dvdd}
ren en_s en 50
vln ln_s 0 dc {dvdd*ln_level} pwl(0 0 {t4+lag} 0 {t4+lag+1n} {dvdd})
rln ln_s ln 50
vrst rst_s 0 dc 0 pwl(0 {dvdd} {t2+lag} {dvdd} {t2+lag+1n} 0
+ {t4+lag} 0 {t4+lag+1n} {dvdd} {t5+lag} {dvdd} {t5+lag+1n} 0)
rrst rst_s rst 50
vclk clk_s 0 dc {dvdd} pulse(0 {dvdd} {t1-0.5n} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50
vcmp cmp_en_s 0 dc {dvdd} pwl(0 0 {t2+lag} 0 {t2+lag+1n} {dvdd}
+ {t4+lag} {dvdd} {t4+lag+1n} 0 {t5+lag} 0 {t5+lag+1n} {dvdd})
rcmp cmp_en_s cmp_en 50

xdut avdd avss vbp inp inn clk cmp_en en ln rst dec comparator
XCdec dec avss cparasitic c=5f

* latches strobed with balanced inputs at each mode's output common mode, for their
* integration time, each at the strobe of its mode's first decision
vlcm_lp lcm_lp 0 0.2
vlcm_ln lcm_ln 0 0.2
vlen len 0 {dvdd}
xlt_lp avdd avss lclk_lp len lcm_lp lcm_lp ldec_lp ldone_lp latch
xlt_ln avdd avss lclk_ln len lcm_ln lcm_ln ldec_ln ldone_ln latch
vlclk_lp lclk_lp_s 0 dc {dvdd} pulse({dvdd} 0 {t2+period/2-0.5n} 1n 1n 60n 1u)
vlclk_ln lclk_ln_s 0 dc {dvdd} pulse({dvdd} 0 {t5+period/2-0.5n} 1n 1n 60n 1u)
rlclk_lp lclk_lp_s lclk_lp 50
rlclk_ln lclk_ln_s lclk_ln 50
XCldec_lp ldec_lp avss cparasitic c=5f
XCldec_ln ldec_ln avss cparasitic c=5f

* latch held in its integration phase
* The strobe is on and both integration nodes are held at 0.2 V through 1 ohm, so the
* input pair is in saturation as it is early in a decision. The output is the difference
* of the two drain currents.
vncm ncm 0 0.2
vnin ncm ninp dc 0 ac 1
rnin ncm ninn 1 noisy=0
vnclk nclk 0 0
xln avdd avss nclk len ninp ninn ndec ndone latch
rnha xln.mida nhold 1 noisy=0
rnhb xln.midb nhold 1 noisy=0
vnhold nhold 0 0.2

.control
set noaskquit

* output common mode of each mode
op
let cm_out = (v(xdut.outp) + v(xdut.outn))/2
set cm_lp = "$&cm_out"
alterparam ln_level = 1
reset
op
let cm_out = (v(xdut.outp) + v(xdut.outn))/2
set cm_ln = "$&cm_out"

* gain at the strobe and latch integration time, in one transient
alter vlcm_lp dc = $cm_lp
alter vlcm_ln dc = $cm_ln
save xdut.outp xdut.outn inp inn xlt_lp.outa xlt_lp.outb xlt_ln.outa xlt_ln.outb
tran 1n $&t_stop
let out_diff = v(xdut.outp) - v(xdut.outn)
let in_diff = v(inp) - v(inn)
let latch_lp_mean = (v(xlt_lp.outa) + v(xlt_lp.outb))/2
let latch_ln_mean = (v(xlt_ln.outa) + v(xlt_ln.outb))/2
meas tran m_out_lp_plus find out_diff at=$&t_strobe_lp_plus
meas tran m_out_lp_minus find out_diff at=$&t_strobe_lp_minus
meas tran m_out_ln_plus find out_diff at=$&t_strobe_ln_plus
meas tran m_out_ln_minus find out_diff at=$&t_strobe_ln_minus
meas tran m_in_lp_plus find in_diff at=$&t_strobe_lp_plus
meas tran m_in_lp_minus find in_diff at=$&t_strobe_lp_minus
meas tran m_in_ln_plus find in_diff at=$&t_strobe_ln_plus
meas tran m_in_ln_minus find in_diff at=$&t_strobe_ln_minus
meas tran m_end_lp when latch_lp_mean=0.25 rise=1
meas tran m_end_ln when latch_ln_mean=0.25 rise=1
let strobe_lp = (m_out_lp_plus - m_out_lp_minus)/(m_in_lp_plus - m_in_lp_minus)
let strobe_ln = (m_out_ln_plus - m_out_ln_minus)/(m_in_ln_plus - m_in_ln_minus)
let int_lp = m_end_lp - t_latch_lp
let int_ln = m_end_ln - t_latch_ln
set strobe_lp = "$&strobe_lp"
set strobe_ln = "$&strobe_ln"
set int_lp = "$&int_lp"
set int_ln = "$&int_ln"
destroy all
setplot const

* low-power mode first, then low-noise
let mode = 0
while mode < 2
  if mode eq 0
    alterparam ln_level = 0
    set cm_now = $cm_lp
    set strobe_now = $strobe_lp
    set int_now = $int_lp
  else
    alterparam ln_level = 1
    set cm_now = $cm_ln
    set strobe_now = $strobe_ln
    set int_now = $int_ln
  end
  reset
  alter vncm dc = $cm_now

  * measure gain and time constant against the top plates
  ac dec 40 1k 3g
  let gain_vec = vm(xdut.outp, xdut.outn)/vm(inp, inn)
  meas ac t_gain find gain_vec at=1k
  let gain_edge = t_gain/sqrt(2)
  meas ac t_f3 when gain_vec=gain_edge fall=1
  let tau_now = 1e9/(2*pi*t_f3)
  set gain_now = "$&t_gain"
  set tau_now = "$&tau_now"

  * integrate the preamplifier output noise
  noise v(xdut.outp, xdut.outn) vin dec 40 1k 10g
  setplot previous
  let out_sq = integ(onoise_spectrum^2)
  let pre_now = sqrt(out_sq[length(out_sq) - 1])/$gain_now
  set pre_now = "$&pre_now"

  * integrate the latch noise over its window and refer it through the gain at the strobe
  noise v(xln.mida, xln.midb) vnin dec 40 1k 100g
  setplot previous
  let window = (sin(pi*frequency*$int_now)/(pi*frequency*$int_now))^2
  let latch_sq = integ(inoise_spectrum^2*window)
  let latch_now = sqrt(latch_sq[length(latch_sq) - 1])
  let total_now = sqrt($pre_now^2 + (latch_now/$strobe_now)^2)*1e6
  set latch_now = "$&latch_now"
  set total_now = "$&total_now"

  if mode eq 0
    set lp_gain = $gain_now
    set lp_tau = $tau_now
    set lp_total = $total_now
  else
    set ln_gain = $gain_now
    set ln_tau = $tau_now
    set ln_total = $total_now
  end
  echo "mode $&mode: DC gain $gain_now, gain at the strobe $strobe_now, output common mode $cm_now V, preamplifier $pre_now V, latch $latch_now V over $int_now s"
  setplot const
  let mode = mode + 1
end

* report
echo "lp_uv = $lp_total"
echo "ln_uv = $ln_total"
echo "gain_lp = $lp_gain"
echo "gain_ln = $ln_gain"
echo "gain_lp_strobe = $strobe_lp"
echo "gain_ln_strobe = $strobe_ln"
let match = abs($ln_gain/$lp_gain - 1)*100
echo "gain_match_pct = $&match"
let shift = abs($cm_ln - $cm_lp)*1000
echo "cm_shift_mv = $&shift"
echo "tau_lp_ns = $lp_tau"
echo "tau_ln_ns = $ln_tau"
let smaller = min($lp_gain, $ln_gain)
echo "gain_min = $&smaller"
.endc

.end
