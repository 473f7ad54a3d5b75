* Comparator noise, gain and time constant in both preamplifier modes

* The noise figures are estimates from .noise, since ngspice has no periodic noise
* analysis. The preamplifier's output noise is taken with the latch in reset, as in the
* high clock phase, and referred to the input through the DC gain. The latch's own noise
* comes from a second latch held in its integration phase. Its input-referred density is
* integrated over the integration window, divided by the preamplifier gain and added
* in rms.

.option chgtol=1e-16 trtol=15
.param ln_level=0
.csparam vdd_level={vdd}

* supplies
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vavss avss 0 0

* bias
xb avdd avss bias_en vbp bias
vben bias_en_s 0 {dvdd}
rben bias_en_s bias_en 50

* input at the top-plate common mode, through the source and array impedances
vcm cm 0 {vref/2}
vin cm inp_s dc 0 ac 1
rinp inp_s inp 500 noisy=0
rinn cm inn 500 noisy=0
XCap inp avss cap_cmim w=38.3u l=38.3u
XCan inn avss cap_cmim w=38.3u l=38.3u

* controls as in the high phase of a decision clock
ven en_s 0 {dvdd}
ren en_s en 50
vln ln_s 0 {dvdd*ln_level}
rln ln_s ln 50
vrst rst_s 0 0
rrst rst_s rst 50
vclk clk_s 0 {dvdd}
rclk clk_s clk 50
vcmp cmp_en_s 0 {dvdd}
rcmp cmp_en_s cmp_en 50

xdut avdd avss vbp inp inn clk cmp_en en ln rst dec comparator
XCdec dec avss cparasitic c=5f

* latch strobed once with balanced inputs, for its integration time
vlcm lcm 0 0.2
xlt avdd avss lclk cmp_en lcm lcm ldec ldone latch
vlclk lclk_s 0 pulse({dvdd} 0 5n 1n 1n 60n 120n)
rlclk lclk_s lclk 50
XCldec ldec avss cparasitic c=5f

* latch held in its integration phase
* The strobe is on and both integration nodes are held at 0.2 V through 1 ohm, so the
* input pair is in saturation as it is early in a decision. The output is the difference
* of the two drain currents.
vncm ncm 0 0.2
vnin ncm ninp dc 0 ac 1
rnin ncm ninn 1 noisy=0
vnclk nclk 0 0
xln avdd avss nclk cmp_en ninp ninn ndec ndone latch
rnha xln.mida nhold 1 noisy=0
rnhb xln.midb nhold 1 noisy=0
vnhold nhold 0 0.2

.control
set noaskquit

* low-power mode first, then low-noise
let mode = 0
while mode < 2
  if mode eq 1
    alterparam ln_level = 1
    reset
  end

  * move both latches to the preamplifier's output common mode
  op
  let cm_out = (v(xdut.outp) + v(xdut.outn))/2
  set cm_now = "$&cm_out"
  alter vlcm dc = $cm_now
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

  * time the latch from the strobe to its outputs at 0.25 V
  tran 100p 40n
  let out_mean = (v(xlt.outa) + v(xlt.outb))/2
  meas tran t_strobe when v(lclk)=vdd_level/2 fall=1
  meas tran t_end when out_mean=0.25 rise=1
  let int_now = t_end - t_strobe
  set int_now = "$&int_now"

  * integrate the latch noise over its window
  noise v(xln.mida, xln.midb) vnin dec 40 1k 100g
  setplot previous
  let window = (sin(pi*frequency*$int_now)/(pi*frequency*$int_now))^2
  let latch_sq = integ(inoise_spectrum^2*window)
  let latch_now = sqrt(latch_sq[length(latch_sq) - 1])
  let total_now = sqrt($pre_now^2 + (latch_now/$gain_now)^2)*1e6
  set latch_now = "$&latch_now"
  set total_now = "$&total_now"

  if mode eq 0
    set lp_gain = $gain_now
    set lp_cm = $cm_now
    set lp_tau = $tau_now
    set lp_total = $total_now
  else
    set ln_gain = $gain_now
    set ln_cm = $cm_now
    set ln_tau = $tau_now
    set ln_total = $total_now
  end
  echo "mode $&mode: gain $gain_now, output common mode $cm_now V, preamplifier $pre_now V, latch $latch_now V over $int_now s"
  setplot const
  let mode = mode + 1
end

* report
echo "lp_uv = $lp_total"
echo "ln_uv = $ln_total"
echo "gain_lp = $lp_gain"
echo "gain_ln = $ln_gain"
let match = abs($ln_gain/$lp_gain - 1)*100
echo "gain_match_pct = $&match"
let shift = abs($ln_cm - $lp_cm)*1000
echo "cm_shift_mv = $&shift"
echo "tau_lp_ns = $lp_tau"
echo "tau_ln_ns = $ln_tau"
let smaller = min($lp_gain, $ln_gain)
echo "gain_min = $&smaller"
.endc

.end
