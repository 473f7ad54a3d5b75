* Sixteen DC conversions

* The including deck defines the common mode cm and the differential levels d0 to d15.

* release 2.5 clocks in, so conversion n runs from clock 4+14n and shows its code in clock 17+14n
.param trel = {2.5*tclk}
Vpd pd_src 0 pwl(0 {dvdd} {trel} {dvdd} {trel+1n} 0)
Rpd pd_src pd 50

* input, 500 ohm a side, moved at the start of each conversion
Vinp vinp_src 0 pwl(0 {cm+d0/2}
+ {(4+14*1)*tclk} {cm+d0/2} {(4+14*1)*tclk+1n} {cm+d1/2}
+ {(4+14*2)*tclk} {cm+d1/2} {(4+14*2)*tclk+1n} {cm+d2/2}
+ {(4+14*3)*tclk} {cm+d2/2} {(4+14*3)*tclk+1n} {cm+d3/2}
+ {(4+14*4)*tclk} {cm+d3/2} {(4+14*4)*tclk+1n} {cm+d4/2}
+ {(4+14*5)*tclk} {cm+d4/2} {(4+14*5)*tclk+1n} {cm+d5/2}
+ {(4+14*6)*tclk} {cm+d5/2} {(4+14*6)*tclk+1n} {cm+d6/2}
+ {(4+14*7)*tclk} {cm+d6/2} {(4+14*7)*tclk+1n} {cm+d7/2}
+ {(4+14*8)*tclk} {cm+d7/2} {(4+14*8)*tclk+1n} {cm+d8/2}
+ {(4+14*9)*tclk} {cm+d8/2} {(4+14*9)*tclk+1n} {cm+d9/2}
+ {(4+14*10)*tclk} {cm+d9/2} {(4+14*10)*tclk+1n} {cm+d10/2}
+ {(4+14*11)*tclk} {cm+d10/2} {(4+14*11)*tclk+1n} {cm+d11/2}
+ {(4+14*12)*tclk} {cm+d11/2} {(4+14*12)*tclk+1n} {cm+d12/2}
+ {(4+14*13)*tclk} {cm+d12/2} {(4+14*13)*tclk+1n} {cm+d13/2}
+ {(4+14*14)*tclk} {cm+d13/2} {(4+14*14)*tclk+1n} {cm+d14/2}
+ {(4+14*15)*tclk} {cm+d14/2} {(4+14*15)*tclk+1n} {cm+d15/2}
+ )
Rinp vinp_src vinp 500
Vinn vinn_src 0 pwl(0 {cm-d0/2}
+ {(4+14*1)*tclk} {cm-d0/2} {(4+14*1)*tclk+1n} {cm-d1/2}
+ {(4+14*2)*tclk} {cm-d1/2} {(4+14*2)*tclk+1n} {cm-d2/2}
+ {(4+14*3)*tclk} {cm-d2/2} {(4+14*3)*tclk+1n} {cm-d3/2}
+ {(4+14*4)*tclk} {cm-d3/2} {(4+14*4)*tclk+1n} {cm-d4/2}
+ {(4+14*5)*tclk} {cm-d4/2} {(4+14*5)*tclk+1n} {cm-d5/2}
+ {(4+14*6)*tclk} {cm-d5/2} {(4+14*6)*tclk+1n} {cm-d6/2}
+ {(4+14*7)*tclk} {cm-d6/2} {(4+14*7)*tclk+1n} {cm-d7/2}
+ {(4+14*8)*tclk} {cm-d7/2} {(4+14*8)*tclk+1n} {cm-d8/2}
+ {(4+14*9)*tclk} {cm-d8/2} {(4+14*9)*tclk+1n} {cm-d9/2}
+ {(4+14*10)*tclk} {cm-d9/2} {(4+14*10)*tclk+1n} {cm-d10/2}
+ {(4+14*11)*tclk} {cm-d10/2} {(4+14*11)*tclk+1n} {cm-d11/2}
+ {(4+14*12)*tclk} {cm-d11/2} {(4+14*12)*tclk+1n} {cm-d12/2}
+ {(4+14*13)*tclk} {cm-d12/2} {(4+14*13)*tclk+1n} {cm-d13/2}
+ {(4+14*14)*tclk} {cm-d13/2} {(4+14*14)*tclk+1n} {cm-d14/2}
+ {(4+14*15)*tclk} {cm-d14/2} {(4+14*15)*tclk+1n} {cm-d15/2}
+ )
Rinn vinn_src vinn 500

.tran 0.5n {(4.5+14*16)*tclk} 0 2n uic

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(vinp_src) - v(vinn_src)
let plates = v(xadc.topp) - v(xadc.topn)
linearize vdiff plates v(clk) v(cmp_en) v(sample) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata codes.txt vdiff plates v(clk) v(cmp_en) v(sample) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
