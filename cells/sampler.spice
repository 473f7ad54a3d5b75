* Bootstrapped top-plate sampling switches

* Well that follows node while track is high and rests on avdd in hold
.subckt sampler_nwell well node track track_b avdd avss
XMT_N node track well avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT_P node track_b well avdd sg13_lv_pmos w=1u l=0.13u ng=1
XMH well track avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends sampler_nwell

* One side: a transmission gate whose NMOS gate is bootstrapped to the input plus avdd
.subckt sampler_gate avdd avss track track_b release input plate

* switch pair
* The plate takes the drains, the shared inner diffusion of an even finger count, to keep
* the plate-side junctions small (about 7.5 fF a side with the overlaps). Channels stay at
* 0.13 um because longer ones leak more in this kit.
* NMOS: sets the on-resistance, about 140 ohm at ss and 1.08 V. Its leakage at zero gate
* voltage, about 2 nA/um at ff_hot, sets the hold droop.
XMN plate gate input avss sg13_lv_nmos w=8u l=0.13u ng=2
* PMOS: flattens the range near 0.9 V, where the NMOS has its largest body effect
XMP plate track_b input well sg13_lv_pmos w=4u l=0.13u ng=2
XWELL well input track track_b avdd avss sampler_nwell

* bootstrap capacitor, about 440 fF, over ten times the load on node gate
XCB boost bottom cap_cmim w=17u l=17u

* charge to avdd in hold, well within a 60 ns hold
* The bottom plate is released late, after the gate is up, because a floating bottom plate
* is pulled below avss while the capacitor charges the gate.
XMCHARGE avdd gate boost boost sg13_lv_pmos w=1u l=0.13u ng=1
XMBOTTOM bottom release avss avss sg13_lv_nmos w=1u l=0.13u ng=1

* put the capacitor across gate and input in track, the gate up within about 0.3 ns
XMTOP gate turn_on boost boost sg13_lv_pmos w=2u l=0.13u ng=1
XMFOLLOW bottom gate input avss sg13_lv_nmos w=2u l=0.13u ng=1

* steer the gate of XMTOP
* XMSTART pulls turn_on down at the start of track, and XMKEEP then holds it at the input
* level, so XMTOP never sees more than avdd across its oxide.
XMSTART turn_on track bottom avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMKEEP turn_on gate bottom avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOFF turn_on track avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* discharge in hold through a cascode
* In track the cascode's source is held at avdd, so neither device sees more than avdd
* from drain to source while the gate sits at the input plus avdd. A fast gate fall keeps
* the NMOS turn-off instant nearly independent of the input: with a 1 um cascode and
* discharge device the distortion was 10 dB higher at ss_cold.
XMCASCODE gate avdd middle avss sg13_lv_nmos w=8u l=0.13u ng=2
XMDISCHARGE middle track_b avss avss sg13_lv_nmos w=4u l=0.13u ng=1
XMLIFT middle track_b avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* estimated wire loads until drawn
XCW_WELL well avss cparasitic c=6f
XCW_GATE gate avss cparasitic c=3f
XCW_BOOST boost avss cparasitic c=5f
XCW_BOTTOM bottom avss cparasitic c=5f
.ends sampler_gate

.subckt sampler avdd avss vref sample vinp vinn topp topn

* sample buffer
XMA_P sample_b sample avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
XMA_N sample_b sample avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1

* non-overlapping track and track_b
* A cross-coupled pair of NOR gates. At the start of track, track_b falls before track
* rises, so the discharge path is off before the capacitor meets the gate. At the sampling
* edge, track falls first and track_b then opens both switches together.
XMHN_P1 hold_series sample avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1
XMHN_P2 hold_raw track hold_series avdd sg13_lv_pmos w=2u l=0.13u ng=1
XMHN_N1 hold_raw sample avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHN_N2 hold_raw track avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTN_P1 track_series sample_b avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1
XMTN_P2 track_raw track_b track_series avdd sg13_lv_pmos w=2u l=0.13u ng=1
XMTN_N1 track_raw sample_b avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTN_N2 track_raw track_b avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1

* drivers, track_b for both PMOS switches and discharge paths
XMHB_P hold_mid hold_raw avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1
XMHB_N hold_mid hold_raw avss avss sg13_lv_nmos w=1u l=0.13u ng=1
XMHC_P track_b hold_mid avdd avdd sg13_lv_pmos w=8u l=0.13u ng=2
XMHC_N track_b hold_mid avss avss sg13_lv_nmos w=4u l=0.13u ng=1
XMTB_P track_mid track_raw avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
XMTB_N track_mid track_raw avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTC_P track track_mid avdd avdd sg13_lv_pmos w=3u l=0.13u ng=1
XMTC_N track track_mid avss avss sg13_lv_nmos w=1.5u l=0.13u ng=1

* late release of the bottom plates, three slow inverters after track
* Long channels delay both edges by about 1 ns: the bottom plate is held until the gate
* is up, and is grounded only after the gate has fallen.
XMRA_P release_a track avdd avdd sg13_lv_pmos w=0.3u l=1u ng=1
XMRA_N release_a track avss avss sg13_lv_nmos w=0.3u l=1u ng=1
XMRB_P release_b release_a avdd avdd sg13_lv_pmos w=0.3u l=1u ng=1
XMRB_N release_b release_a avss avss sg13_lv_nmos w=0.3u l=1u ng=1
XMRC_P release release_b avdd avdd sg13_lv_pmos w=0.3u l=1u ng=1
XMRC_N release release_b avss avss sg13_lv_nmos w=0.3u l=1u ng=1

* p and n sides
XGP avdd avss track track_b release vinp topp sampler_gate
XGN avdd avss track track_b release vinn topn sampler_gate

.ends sampler
