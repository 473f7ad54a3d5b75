* Average power of a burst of conversions and a sleep

.include common/converter.inc

* burst of four conversions, then sleep_clocks of power-down with the clock running
* The sleep length comes from the run (signoff sim ... --at sleep_clocks=N).
.param lsb = {1.8/1024}
.param level = {200.5*lsb}
Vinp vinp_src 0 {0.45+level/2}
Rinp vinp_src vinp 500
Vinn vinn_src 0 {0.45-level/2}
Rinn vinn_src vinn 500

* Released 2.5 clocks in, so conversion n runs from clock 4+14n and shows its code in clock
* 17+14n. The macro sleeps again half a clock after the fourth code, and the frame ends at
* the next release.
.param trel = {2.5*tclk}
.param tsleep = {60.5*tclk}
.param sleep_length = {sleep_clocks}
.param tframe = {tsleep + sleep_length*tclk}
Vpd pd_src 0 pwl(0 {dvdd} {trel} {dvdd} {trel+1n} 0 {tsleep} 0 {tsleep+1n} {dvdd}
+ {trel+tframe} {dvdd} {trel+tframe+1n} 0)
Rpd pd_src pd 50

.tran 0.5n {trel+tframe+2*tclk} 0 2n uic

* energy of the whole frame, and of the wake and first conversion up to its code
.meas tran frame_supply integ i(Vavdd) from={trel} to={trel+tframe}
.meas tran frame_reference integ i(Vvref) from={trel} to={trel+tframe}
.meas tran wake_supply integ i(Vavdd) from={trel} to={18*tclk}
.meas tran wake_reference integ i(Vvref) from={trel} to={18*tclk}
.meas tran codes_seen max v(valid) from={trel} to={tsleep}

* Give no figure when no code was presented, so a run whose logic never started fails
.meas tran frame_uw param='codes_seen > dvdd/2 ? -(frame_supply*vdd + frame_reference*vref)/(tframe)*1e6 : 1/0'
.meas tran wake_pj param='-(wake_supply*vdd + wake_reference*vref)*1e12'
.meas tran frame_us param='tframe*1e6'

.end
