* Average analog power converting at 1 MS/s

.include common/converter.inc

* a different level in each conversion
.param lsb = {1.8/1024}
Vinp vinp_src 0 pwl(0 {0.45-0.3} {18*tclk} {0.45-0.3} {18*tclk+1n} {0.45+0.1}
+ {32*tclk} {0.45+0.1} {32*tclk+1n} {0.45+0.35} {46*tclk} {0.45+0.35} {46*tclk+1n} {0.45-0.05})
Rinp vinp_src vinp 500
Vinn vinn_src 0 pwl(0 {0.45+0.3} {18*tclk} {0.45+0.3} {18*tclk+1n} {0.45-0.1}
+ {32*tclk} {0.45-0.1} {32*tclk+1n} {0.45-0.35} {46*tclk} {0.45-0.35} {46*tclk+1n} {0.45+0.05})
Rinn vinn_src vinn 500

* release 2.5 clocks in; conversions run from clock 4 + 14 n
.param trel = {2.5*tclk}
Vpd pd_src 0 pwl(0 {dvdd} {trel} {dvdd} {trel+1n} 0)
Rpd pd_src pd 50

.tran 0.5n {60*tclk} 0 2n uic

* average over conversions 1 to 3, from both analog sources
.meas tran supply_current avg i(Vavdd) from={18*tclk} to={60*tclk}
.meas tran reference_current avg i(Vvref) from={18*tclk} to={60*tclk}
.meas tran valid_level max v(valid) from={18*tclk} to={60*tclk}

* comparator supply in c13 and c0 of conversions 1 and 2, when the preamplifier is off
* The first 20 ns of c13 hold the latch's reset after D10 and the preamplifier's own turn-off,
* which belong to the conversion before.
.meas tran idle_current_1 avg i(Vcmp_sense) from={31*tclk+20n} to={33*tclk}
.meas tran idle_current_2 avg i(Vcmp_sense) from={45*tclk+20n} to={47*tclk}
.meas tran cmp_idle_ua param='(idle_current_1 + idle_current_2)/2*1e6'

* Give no figure when no code was presented, so a run whose logic never started fails
.meas tran avg_uw param='valid_level > dvdd/2 ? -(supply_current*vdd + reference_current*vref)*1e6 : 1/0'

.end
