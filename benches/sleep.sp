* Power-down current with the clock running

.include common/converter.inc

Vinp vinp_src 0 0.6
Rinp vinp_src vinp 500
Vinn vinn_src 0 0.3
Rinn vinn_src vinn 500

* Released for a few clocks, so that the logic is seen to start a conversion, then held in
* power-down from 340 ns on. The release reaches c1, where sample is high.
Vpd pd_src 0 pwl(0 {dvdd} 100n {dvdd} 101n 0 340n 0 341n {dvdd})
Rpd pd_src pd 50

.tran 0.5n 3.2u 0 2n uic

* average over the last 2 us, analog supply and reference together
.meas tran supply_current avg i(Vavdd) from=1.2u to=3.2u
.meas tran reference_current avg i(Vvref) from=1.2u to=3.2u
.meas tran sample_running max v(sample) from=100n to=400n
.meas tran sample_level max v(sample) from=1.2u to=3.2u

* Give no figure unless the logic tracked while released and holds the sampler in power-down
.meas tran iq_ua param='sample_running > dvdd/2 && sample_level < dvdd/2 ? -(supply_current + reference_current)*1e6 : 1/0'

.end
