Bias start-up and tail current testbench

.param period=71.4286n
.param release=1400n
.param first={release+period}
.param second={first+14*period}
.param hold={first+29*period}
.param edge=1n

* supplies, separate branches for bias and preamp
Vsupply supply 0 {vdd}
Rbias supply bias_feed 1
Vbias_sense bias_feed avdd_bias 0
Rpreamp supply preamp_feed 1
Vpreamp_sense preamp_feed avdd_preamp 0
Rground avss 0 1

* bias enable: running, then power-down for 1 us, then release
Vbias_en bias_en_drive 0 pwl(0 {dvdd} 400n {dvdd} {400n+edge} 0 {release} 0 {release+edge} {dvdd})
Rbias_en bias_en_drive bias_en 50

* preamp controls, two conversions then long holds in each mode
Ven en_drive 0 pwl(0 0
+ {first+period+edge} 0 {first+period+2*edge} {dvdd}
+ {first+13*period+edge} {dvdd} {first+13*period+2*edge} 0
+ {second+period+edge} 0 {second+period+2*edge} {dvdd}
+ {second+13*period+edge} {dvdd} {second+13*period+2*edge} 0
+ {hold+period+edge} 0 {hold+period+2*edge} {dvdd})
Vln ln_drive 0 pwl(0 0
+ {first+8*period+edge} 0 {first+8*period+2*edge} {dvdd}
+ {first+13*period+edge} {dvdd} {first+13*period+2*edge} 0
+ {second+8*period+edge} 0 {second+8*period+2*edge} {dvdd}
+ {second+13*period+edge} {dvdd} {second+13*period+2*edge} 0
+ {hold+16*period+edge} 0 {hold+16*period+2*edge} {dvdd})
Vrst rst_drive 0 pwl(0 0
+ {first+period+edge} 0 {first+period+2*edge} {dvdd}
+ {first+2*period+edge} {dvdd} {first+2*period+2*edge} 0
+ {first+8*period+edge} 0 {first+8*period+2*edge} {dvdd}
+ {first+9*period+edge} {dvdd} {first+9*period+2*edge} 0
+ {second+period+edge} 0 {second+period+2*edge} {dvdd}
+ {second+2*period+edge} {dvdd} {second+2*period+2*edge} 0
+ {second+8*period+edge} 0 {second+8*period+2*edge} {dvdd}
+ {second+9*period+edge} {dvdd} {second+9*period+2*edge} 0
+ {hold+period+edge} 0 {hold+period+2*edge} {dvdd}
+ {hold+2*period+edge} {dvdd} {hold+2*period+2*edge} 0
+ {hold+16*period+edge} 0 {hold+16*period+2*edge} {dvdd}
+ {hold+17*period+edge} {dvdd} {hold+17*period+2*edge} 0)
* latch decision flag, high from each decision to 2 ns after the next rising edge
Vdone done_drive 0 pwl(0 0
+ {first+2*period+period/2+12n} 0 {first+2*period+period/2+12n+edge} {dvdd} {first+3*period+2n} {dvdd} {first+3*period+2n+edge} 0
+ {first+3*period+period/2+12n} 0 {first+3*period+period/2+12n+edge} {dvdd} {first+4*period+2n} {dvdd} {first+4*period+2n+edge} 0
+ {first+4*period+period/2+12n} 0 {first+4*period+period/2+12n+edge} {dvdd} {first+5*period+2n} {dvdd} {first+5*period+2n+edge} 0
+ {first+5*period+period/2+12n} 0 {first+5*period+period/2+12n+edge} {dvdd} {first+6*period+2n} {dvdd} {first+6*period+2n+edge} 0
+ {first+6*period+period/2+12n} 0 {first+6*period+period/2+12n+edge} {dvdd} {first+7*period+2n} {dvdd} {first+7*period+2n+edge} 0
+ {first+7*period+period/2+12n} 0 {first+7*period+period/2+12n+edge} {dvdd} {first+8*period+2n} {dvdd} {first+8*period+2n+edge} 0
+ {first+9*period+period/2+12n} 0 {first+9*period+period/2+12n+edge} {dvdd} {first+10*period+2n} {dvdd} {first+10*period+2n+edge} 0
+ {first+10*period+period/2+12n} 0 {first+10*period+period/2+12n+edge} {dvdd} {first+11*period+2n} {dvdd} {first+11*period+2n+edge} 0
+ {first+11*period+period/2+12n} 0 {first+11*period+period/2+12n+edge} {dvdd} {first+12*period+2n} {dvdd} {first+12*period+2n+edge} 0
+ {first+12*period+period/2+12n} 0 {first+12*period+period/2+12n+edge} {dvdd} {first+13*period+2n} {dvdd} {first+13*period+2n+edge} 0
+ {second+2*period+period/2+12n} 0 {second+2*period+period/2+12n+edge} {dvdd} {second+3*period+2n} {dvdd} {second+3*period+2n+edge} 0
+ {second+3*period+period/2+12n} 0 {second+3*period+period/2+12n+edge} {dvdd} {second+4*period+2n} {dvdd} {second+4*period+2n+edge} 0
+ {second+4*period+period/2+12n} 0 {second+4*period+period/2+12n+edge} {dvdd} {second+5*period+2n} {dvdd} {second+5*period+2n+edge} 0
+ {second+5*period+period/2+12n} 0 {second+5*period+period/2+12n+edge} {dvdd} {second+6*period+2n} {dvdd} {second+6*period+2n+edge} 0
+ {second+6*period+period/2+12n} 0 {second+6*period+period/2+12n+edge} {dvdd} {second+7*period+2n} {dvdd} {second+7*period+2n+edge} 0
+ {second+7*period+period/2+12n} 0 {second+7*period+period/2+12n+edge} {dvdd} {second+8*period+2n} {dvdd} {second+8*period+2n+edge} 0
+ {second+9*period+period/2+12n} 0 {second+9*period+period/2+12n+edge} {dvdd} {second+10*period+2n} {dvdd} {second+10*period+2n+edge} 0
+ {second+10*period+period/2+12n} 0 {second+10*period+period/2+12n+edge} {dvdd} {second+11*period+2n} {dvdd} {second+11*period+2n+edge} 0
+ {second+11*period+period/2+12n} 0 {second+11*period+period/2+12n+edge} {dvdd} {second+12*period+2n} {dvdd} {second+12*period+2n+edge} 0
+ {second+12*period+period/2+12n} 0 {second+12*period+period/2+12n+edge} {dvdd} {second+13*period+2n} {dvdd} {second+13*period+2n+edge} 0)
Rdone done_drive done 50

Ren en_drive en 50
Rln ln_drive ln 50
Rrst rst_drive rst 50

* preamp inputs at the top-plate common mode
Vcm cm_drive 0 0.45
Rinp cm_drive inp 500
Rinn cm_drive inn 500

* device under test and its load
xbias avdd_bias avss bias_en vbp bias
xpreamp avdd_preamp avss vbp inp inn outp outn en ln rst done preamp

* estimated wire load, bias to comparator
XCwire vbp avss cparasitic c=10f

.control
save i(Vbias_sense) i(Vpreamp_sense) v(vbp)
tran 0.5n 5760n
let ibias = i(Vbias_sense)
let ipre = i(Vpreamp_sense)
let period = 71.4286e-9
let release = 1400e-9
let first = release + period
let second = first + 14 * period
let hold = first + 29 * period

* settled values at the end of each long hold
let at_lp = hold + 15 * period
let at_end = hold + 30 * period
meas tran m_ibias_final find ibias at=$&at_end
meas tran m_lp_final find ipre at=$&at_lp
meas tran m_ln_final find ipre at=$&at_end

* power-down current of the bias alone, just before the release
let at_off = release - 10e-9
meas tran m_ibias_off find ibias at=$&at_off

* start-up
* The window ends when the preamp wakes at the earliest, because each enable edge then
* kicks vbp by a few millivolts and the tail error figures judge that.
let wake = release + 2 * period
let error = abs(ibias / m_ibias_final - 1)
let late = (error gt 0.05) * (time ge release) * (time le wake)
let last_out = vecmax(late * time)
meas tran m_wake_error find error at=$&wake
if m_wake_error lt 0.05
  let start_ns = (last_out - release) * 1e9
  echo "start_ns = $&start_ns"
else
  echo "bias not settled when the preamp wakes, error $&m_wake_error"
end

* tail current at the D1 and D7 strobes of both conversions
let at_d1_first = first + 2.5 * period
let at_d1_second = second + 2.5 * period
let at_d7_first = first + 9.5 * period
let at_d7_second = second + 9.5 * period
meas tran m_d1_first find ipre at=$&at_d1_first
meas tran m_d1_second find ipre at=$&at_d1_second
meas tran m_d7_first find ipre at=$&at_d7_first
meas tran m_d7_second find ipre at=$&at_d7_second
let d1_first = abs(m_d1_first / m_lp_final - 1)
let d1_second = abs(m_d1_second / m_lp_final - 1)
let d7_first = abs(m_d7_first / m_ln_final - 1)
let d7_second = abs(m_d7_second / m_ln_final - 1)
let d1 = 50 * (d1_first + d1_second + abs(d1_first - d1_second))
let d7 = 50 * (d7_first + d7_second + abs(d7_first - d7_second))
echo "tail_error_d1_pct = $&d1"
echo "tail_error_d7_pct = $&d7"
.endc

.end
