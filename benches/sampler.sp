Sampler on-resistance, settling and hold droop testbench

.param track=142.857n
.param cycle={track+760n}
.param edge=1n

* supplies
Vsupply supply 0 {vdd}
Rsupply supply avdd 1
Rground avss 0 1

* sample clock, four track and hold cycles
Vsample sample_drive 0 pwl(0 {dvdd}
+ {track} {dvdd} {track+edge} 0
+ {cycle} 0 {cycle+edge} {dvdd} {cycle+track} {dvdd} {cycle+track+edge} 0
+ {2*cycle} 0 {2*cycle+edge} {dvdd} {2*cycle+track} {dvdd} {2*cycle+track+edge} 0
+ {3*cycle} 0 {3*cycle+edge} {dvdd} {3*cycle+track} {dvdd} {3*cycle+track+edge} 0)
Rsample sample_drive sample 50

* differential input, moved to the far rail 10 ns into each hold
* held p side: 0.9 V, 0 V, 0.45 V, 0.45 V
Vlevel level 0 0
Vinp_wave vinp_source level pwl(0 0 2n 0.9
+ {track+10n} 0.9 {track+12n} 0
+ {cycle+track+10n} 0 {cycle+track+12n} 0.9
+ {2*cycle} 0.9 {2*cycle+2n} 0.45 {2*cycle+track+10n} 0.45 {2*cycle+track+12n} 0
+ {3*cycle} 0 {3*cycle+2n} 0.45 {3*cycle+track+10n} 0.45 {3*cycle+track+12n} 0.9)
Vinn_wave vinn_source level pwl(0 0 2n 0
+ {track+10n} 0 {track+12n} 0.9
+ {cycle+track+10n} 0.9 {cycle+track+12n} 0
+ {2*cycle} 0 {2*cycle+2n} 0.45 {2*cycle+track+10n} 0.45 {2*cycle+track+12n} 0.9
+ {3*cycle} 0.9 {3*cycle+2n} 0.45 {3*cycle+track+10n} 0.45 {3*cycle+track+12n} 0)
Rinp vinp_source vinp 500
Rinn vinn_source vinn 500

* test currents for the on-resistance sweep
Itest_p topp avss 0
Itest_n topn avss 0

* device under test
xsampler avdd avss sample vinp vinn topp topn sampler

* array load, 2.2 pF a side
XCp1 topp avss cap_cmim w=27u l=27u
XCp2 topp avss cap_cmim w=27u l=27u
XCn1 topn avss cap_cmim w=27u l=27u
XCn2 topn avss cap_cmim w=27u l=27u

* estimated wire loads, sampler to array
XCwp topp avss cparasitic c=20f
XCwn topn avss cparasitic c=20f

.control
* sweep the on-resistance with the switches closed, both current signs
alter Itest_p dc = 5u
alter Itest_n dc = 5u
dc Vlevel 0 0.9 0.01
let drop_p_plus = v(vinp) - v(topp)
let drop_n_plus = v(vinn) - v(topn)
alter Itest_p dc = -5u
alter Itest_n dc = -5u
dc Vlevel 0 0.9 0.01
let ron_p = (dc1.drop_p_plus - (v(vinp) - v(topp))) / 10u
let ron_n = (dc1.drop_n_plus - (v(vinn) - v(topn))) / 10u
let ron_p_max = vecmax(ron_p)
let ron_n_max = vecmax(ron_n)
let ron_var_p = ron_p_max - vecmin(ron_p)
let ron_var_n = ron_n_max - vecmin(ron_n)
let ron_ohm = 0.5 * (ron_p_max + ron_n_max + abs(ron_p_max - ron_n_max))
let ron_var_ohm = 0.5 * (ron_var_p + ron_var_n + abs(ron_var_p - ron_var_n))
echo "ron_ohm = $&ron_ohm"
echo "ron_var_ohm = $&ron_var_ohm"

* run the four track and hold cycles
alter Itest_p dc = 0
alter Itest_n dc = 0
save v(vinp) v(vinn) v(topp) v(topn)
tran 0.2n 3620n
let track = 142.857e-9
let cycle = track + 760e-9
let lsb = 1.76e-3

* settle of the full-scale step in the second track phase
let error = abs(v(topp) - v(topn) - v(vinp) + v(vinn))
let track_start = cycle
let track_end = cycle + track
let late = (error gt 0.25 * lsb) * (time ge track_start) * (time le track_end)
let last_out = vecmax(late * time)
meas tran m_error_end find error at=$&track_end
if m_error_end lt 0.25 * lsb
  let settle_ns = (last_out - track_start) * 1e9
  echo "settle_ns = $&settle_ns"
else
  echo "top plates not settled at the end of the track phase, error $&m_error_end V"
end

* droop over 750 ns of each hold, both sides
let worst = 0
let k = 0
while k lt 4
  let open = k * cycle + track + 5e-9
  let close = k * cycle + track + 750e-9
  meas tran m_p_open find v(topp) at=$&open
  meas tran m_p_close find v(topp) at=$&close
  meas tran m_n_open find v(topn) at=$&open
  meas tran m_n_close find v(topn) at=$&close
  let droop_p = abs(m_p_close - m_p_open)
  let droop_n = abs(m_n_close - m_n_open)
  let droop = 0.5 * (droop_p + droop_n + abs(droop_p - droop_n))
  echo "m_droop_cycle$&k = $&droop"
  let worst = 0.5 * (worst + droop + abs(worst - droop))
  let k = k + 1
end
let droop_lsb = worst / lsb
echo "droop_lsb = $&droop_lsb"
.endc

.end
