* Bootstrapped top-plate sampling switches

* Well that follows node while track is high and rests on avdd in hold
.subckt sampler_nwell well node track track_b avdd avss
XMT_N node track well avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT_P node track_b well avdd sg13_lv_pmos w=1u l=0.13u ng=1
XMH well track avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends sampler_nwell

* Transmission gate whose NMOS gate is bootstrapped to its input plus avdd
.subckt sampler_gate avdd avss track track_b release input output
+ nmos_w=8u nmos_ng=2 pmos_w=4u pmos_ng=2 boost_side=17u cascode_w=8u cascode_ng=2 discharge_w=4u
+ bottom_w=1u

* switch pair
* The output takes the drains, the shared inner diffusion of an even finger count, to keep
* its junctions small. Channels stay at 0.13 um because longer ones leak more in this kit.
XMN output gate input avss sg13_lv_nmos w={nmos_w} l=0.13u ng={nmos_ng}
XMP output track_b input well sg13_lv_pmos w={pmos_w} l=0.13u ng={pmos_ng}
XWELL well input track track_b avdd avss sampler_nwell

* bootstrap capacitor
XCB boost bottom cap_cmim w={boost_side} l={boost_side}

* charge to avdd in hold
* The bottom plate is released late, after the gate is up, because a floating bottom plate
* is pulled below avss while the capacitor charges the gate.
XMCHARGE avdd gate boost boost sg13_lv_pmos w=1u l=0.13u ng=1
XMBOTTOM bottom release avss avss sg13_lv_nmos w={bottom_w} l=0.13u ng=1

* put the capacitor across gate and input in track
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
* from drain to source while the gate sits at the input plus avdd. The plate side keeps a
* fast 8 um over 4 um pair, because a slow gate fall lets the input set the turn-off
* instant (10 dB more distortion at ss_cold with 1 um devices).
XMCASCODE gate avdd middle avss sg13_lv_nmos w={cascode_w} l=0.13u ng={cascode_ng}
XMDISCHARGE middle track_b avss avss sg13_lv_nmos w={discharge_w} l=0.13u ng=1
XMLIFT middle track_b avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* estimated wire loads until drawn
XCW_WELL well avss cparasitic c=6f
XCW_GATE gate avss cparasitic c=3f
XCW_BOOST boost avss cparasitic c=5f
XCW_BOTTOM bottom avss cparasitic c=5f
.ends sampler_gate

* Inverter and two-input gates for the switch sequence
.subckt sampler_inverter avdd avss in out pmos_w=1u nmos_w=0.5u pmos_l=0.13u nmos_l=0.13u
XMP out in avdd avdd sg13_lv_pmos w={pmos_w} l={pmos_l} ng=1
XMN out in avss avss sg13_lv_nmos w={nmos_w} l={nmos_l} ng=1
.ends sampler_inverter

.subckt sampler_nor avdd avss a b out
XMPA series a avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPB out b series avdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNA out a avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB out b avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends sampler_nor

* Input a drives the NMOS next to the output. Give it the input that falls last, so the
* stack's inner node is never left floating below avss.
.subckt sampler_nand avdd avss a b out
XMPA out a avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPB out b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
XMNA out a series avss sg13_lv_nmos w=1u l=0.13u ng=1
XMNB series b avss avss sg13_lv_nmos w=1u l=0.13u ng=1
.ends sampler_nand

* Non-overlapping track and track_b from go
* A cross-coupled pair of NOR gates. When tracking starts, track_b falls before track
* rises, so the discharge path is off before the capacitor meets the gate. When it ends,
* track falls first and track_b then opens the switches.
.subckt sampler_phase avdd avss go go_b track track_b
XHOLD avdd avss go track hold_raw sampler_nor
XTRACK avdd avss go_b track_b track_raw sampler_nor
XHB avdd avss hold_raw hold_mid sampler_inverter pmos_w=2u nmos_w=1u
XHC avdd avss hold_mid track_b sampler_inverter pmos_w=8u nmos_w=4u
XTB avdd avss track_raw track_mid sampler_inverter pmos_w=1u nmos_w=0.5u
XTC avdd avss track_mid track sampler_inverter pmos_w=3u nmos_w=1.5u
.ends sampler_phase

.subckt sampler avdd avss vref sample vinp vinn topp topn

* sample buffer
XSB avdd avss sample sample_b sampler_inverter pmos_w=1u nmos_w=0.5u

* switch sequence
* Both gates rise together once the clamp is off. The input-side gate starts to fall a few
* gate delays after the plate-side discharge has started, so the plate side opens first.
XCLAMP avdd avss release sample_b clamp_gate sampler_nand
XCLAMPSENSE avdd avss clamp_gate clamp_on sampler_inverter pmos_w=1u nmos_w=0.5u
XPLATEGO avdd avss sample_b clamp_on plate_go sampler_nor
XPLATEGOB avdd avss plate_go plate_go_b sampler_inverter pmos_w=1u nmos_w=0.5u
XPLATE avdd avss plate_go plate_go_b track_plate track_b_plate sampler_phase
XPLATEDA avdd avss track_b_plate plate_open_b sampler_inverter pmos_w=1u nmos_w=0.5u
XPLATEDB avdd avss plate_open_b plate_open sampler_inverter pmos_w=1u nmos_w=0.5u
XINPUTGO avdd avss plate_open plate_go_b input_go sampler_nand
XINPUTGOB avdd avss input_go input_go_b sampler_inverter pmos_w=1u nmos_w=0.5u
XINPUT avdd avss input_go input_go_b track_input track_b_input sampler_phase

* late release of the bottom plates, and the clamp with it
* An RC of about 1.3 ns at tt delays release on both edges, so the bottom plates are held
* until the gates are up and grounded only after both gates have fallen. Long-channel
* inverters in its place kicked their outputs 0.4 V past the rails at ff_hot.
XRA avdd avss track_input release_fast sampler_inverter pmos_w=0.5u nmos_w=0.3u
XRR release_fast release_slow avss rhigh w=0.5u l=20u
XRC release_slow avss cap_cmim w=3.6u l=3.6u
XRB avdd avss release_slow release_b sampler_inverter pmos_w=0.5u nmos_w=0.3u
XRD avdd avss release_b release sampler_inverter pmos_w=1u nmos_w=0.5u

* p side
* Plate-side NMOS: at most 10 um in 1 um fingers, because until the first DAC move a
* plate at avss sees its leakage at zero gate-source voltage, which is lowest per um in
* narrow fingers. Input-side NMOS: 24 um, so that the T stays within 200 ohm at ss and
* 85 C. Bootstrap capacitors of about 440 fF and 1.2 pF, over 30 times the 13 fF and
* 32 fF of their switches' gates. The input-side gate falls through a 0.5 um discharge
* device in about 0.5 ns, so its channel charge leaves through the input instead of
* pulling the floating middle node 0.2 V below avss, and its 2 um bottom switch holds
* the larger capacitor's bottom plate at avss while the gate rises.
XPPLATE avdd avss track_plate track_b_plate release middlep topp sampler_gate
+ nmos_w=10u nmos_ng=10 pmos_w=4u pmos_ng=2 boost_side=17u
XPINPUT avdd avss track_input track_b_input release vinp middlep sampler_gate
+ nmos_w=24u nmos_ng=6 pmos_w=8u pmos_ng=2 boost_side=28u cascode_w=8u cascode_ng=2
+ discharge_w=0.5u bottom_w=2u

* clamp of the middle node to vref in hold, its well on avdd
XMCLAMPP middlep clamp_gate vref avdd sg13_lv_pmos w=2u l=0.13u ng=1

* n side
XNPLATE avdd avss track_plate track_b_plate release middlen topn sampler_gate
+ nmos_w=10u nmos_ng=10 pmos_w=4u pmos_ng=2 boost_side=17u
XNINPUT avdd avss track_input track_b_input release vinn middlen sampler_gate
+ nmos_w=24u nmos_ng=6 pmos_w=8u pmos_ng=2 boost_side=28u cascode_w=8u cascode_ng=2
+ discharge_w=0.5u bottom_w=2u
XMCLAMPN middlen clamp_gate vref avdd sg13_lv_pmos w=2u l=0.13u ng=1

* estimated wire loads until drawn
XCW_MIDDLEP middlep avss cparasitic c=5f
XCW_MIDDLEN middlen avss cparasitic c=5f

.ends sampler
