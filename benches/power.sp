* Average analog power converting at 1 MS/s

.include common/converter.inc

* Relax the solver over [spice]. At the three corners every code and every plate difference
* before a strobe stayed within 0.05 LSB of reltol=1e-4 (make solver_ab).
.option reltol=1e-3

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
.csparam average_from = {18*tclk}
.csparam average_to = {60*tclk}
.csparam supply = {vdd}
.csparam reference = {vref}
.csparam logic_high = {dvdd/2}

* The first 20 ns of c13 hold the latch's reset after D10 and the preamplifier's own turn-off,
* which belong to the conversion before.
.csparam idle_from_1 = {31*tclk+20n}
.csparam idle_to_1 = {33*tclk}
.csparam idle_from_2 = {45*tclk+20n}
.csparam idle_to_2 = {47*tclk}

* Measure in the control section, because .meas lines there are evaluated a second time
* and a param measure then fails. No figure is printed when no code was presented, so a
* run whose logic never started fails.
.control
set wr_singlescale
set wr_vecnames
run
meas tran supply_current avg i(Vavdd) from=$&average_from to=$&average_to
meas tran reference_current avg i(Vvref) from=$&average_from to=$&average_to
meas tran valid_level max v(valid) from=$&average_from to=$&average_to
if valid_level > logic_high
  let power_uw = -(supply_current*supply + reference_current*reference)*1e6
  echo "avg_uw = $&power_uw"
else
  echo "power: no code was presented"
end

* comparator supply in c13 and c0 of conversions 1 and 2, when the preamplifier is off
meas tran idle_current_1 avg i(Vcmp_sense) from=$&idle_from_1 to=$&idle_to_1
meas tran idle_current_2 avg i(Vcmp_sense) from=$&idle_from_2 to=$&idle_to_2
let idle_ua = (idle_current_1 + idle_current_2)/2*1e6
echo "cmp_idle_ua = $&idle_ua"

* record codes and plates for the solver A/B
let plates = v(xadc.topp) - v(xadc.topn)
linearize plates v(clk) v(cmp_en) v(sample) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata codes.txt plates v(clk) v(cmp_en) v(sample) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
