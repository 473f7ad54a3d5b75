* Wake-up from power-down at two release phases

.include common/converter.inc

* Relax the solver over [spice]. At the three corners every code and every plate difference
* before a strobe stayed within 0.05 LSB of reltol=1e-4 (make solver_ab).
.option reltol=1e-3

* level at a code centre, 170.5 LSB above zero
.param lsb = {1.8/1024}
.param level = {170.5*lsb}
Vinp vinp_src 0 {0.45+level/2}
Rinp vinp_src vinp 500
Vinn vinn_src 0 {0.45-level/2}
Rinn vinn_src vinn 500

* release 5 ns after a rising edge, sleep again after three codes, then release 5 ns before one
.param trel1 = {3*tclk+5n}
.param tsleep = {47.5*tclk}
.param trel2 = {62*tclk-5n}
Vpd pd_src 0 pwl(0 {dvdd} {trel1} {dvdd} {trel1+1n} 0 {tsleep} 0 {tsleep+1n} {dvdd} {trel2} {dvdd} {trel2+1n} 0)
Rpd pd_src pd 50

.tran 0.5n {105.5*tclk} 0 2n uic

.control
set wr_singlescale
set wr_vecnames
run
let plates = v(xadc.topp) - v(xadc.topn)
linearize plates v(clk) v(cmp_en) v(pd) v(sample) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata codes.txt plates v(clk) v(cmp_en) v(pd) v(sample) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
