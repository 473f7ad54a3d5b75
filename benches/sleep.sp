* Power-down current with the clock running

.include common/converter.inc

Vinp vinp_src 0 0.6
Rinp vinp_src vinp 500
Vinn vinn_src 0 0.3
Rinn vinn_src vinn 500

* held in power-down throughout
Vpd pd_src 0 {dvdd}
Rpd pd_src pd 50

.tran 0.5n 3u 0 2n uic

* average over the last 2 us, analog supply and reference together
.meas tran supply_current avg i(Vavdd) from=1u to=3u
.meas tran reference_current avg i(Vvref) from=1u to=3u
.meas tran sample_level min v(sample) from=1u to=3u

* Give no figure unless the logic holds the sampler in track, as it must in power-down
.meas tran iq_ua param='sample_level > dvdd/2 ? -(supply_current + reference_current)*1e6 : 1/0'

.end
