Sampler tracking distortion testbench

* One sample every 406.25 ns, tracked for 143 ns as in c0 and c1 and held for the rest. The
* sine makes exactly three periods in 16 samples, so each sample falls on its own phase and
* the harmonics up to the seventh land on bins of their own. Sixteen samples rather than
* 32 at half the period keep the run within its CPU minute, at the same 461.5 kHz.
.param track=142.857n
.param period=406.25n
.param hold={period-track}
.param edge=100p
.param fin={3/(16*period)}
.param amplitude={0.45*10**(-0.5/20)}
.param tstop={16*period+60n}

.csparam period={period}
.csparam tstop={tstop}

* supplies and reference
Vsupply supply 0 {vdd}
Rsupply supply avdd 1
Rground avss 0 1
Vvref vref_source 0 {vref}
Rvref vref_source vref 10

* sample from the logic's bridge, 100 ps edges, holding from power-up
Vsample sample_drive 0 pulse(0 {dvdd} {hold} {edge} {edge} {track-edge} {period})
Rsample sample_drive sample 50

* differential sine at -0.5 dBFS through 500 ohm a side
Vinp_wave vinp_source 0 sin(0.45 {amplitude} {fin})
Vinn_wave vinn_source 0 sin(0.45 {-amplitude} {fin})
Rinp vinp_source vinp 500
Rinn vinn_source vinn 500

* device under test, loaded by the array with its bottom plates in the sampling state
xsampler avdd avss vref sample vinp vinn topp topn sampler
xdac vref avss topp topn low low low low low low low low low
+ low low low low low low low low low cdac
Vlow low 0 0

.control
save v(topp) v(topn)
tran 0.5n $&tstop 0 10n uic

* write the held difference 50 ns into each hold
let difference = v(topp) - v(topn)
echo "sample held_mv" > held.txt
let m = 1
while m le 16
  let at = m * period + 50e-9
  meas tran m_held find difference at=$&at
  let held_mv = m_held * 1e3
  echo "$&m $&held_mv" >> held.txt
  let m = m + 1
end
echo "sampler_thd: 16 held samples written to held.txt"
.endc

.end
