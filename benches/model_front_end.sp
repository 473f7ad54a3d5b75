Front end of the converter model: bit steps, held values, tracking and droop

* The converter's analog top with every control driven from the bench. The comparator is
* on in LP mode with its latch idle, as in D1 to D6. Its stimulus and stop time come from
* stimulus.inc, which the model writes into the run folder next to this deck.

* supplies and reference
Vavdd avdd_source 0 {vdd}
Ravdd avdd_source avdd 1
Vavss avss_source 0 0
Ravss avss_source avss 1
Vvref vref_source 0 {vref}
Rvref vref_source vref 10

* differential input through 500 ohm a side
Rinp vinp_source vinp 500
Rinn vinn_source vinn 500

* logic outputs through 50 ohm
Rsample sample_source sample 50
Rup8 up8_source up8 50
Rup7 up7_source up7 50
Rup6 up6_source up6 50
Rup5 up5_source up5 50
Rup4 up4_source up4 50
Rup3 up3_source up3 50
Rup2 up2_source up2 50
Rup1 up1_source up1 50
Rup0 up0_source up0 50
Rdn8 dn8_source dn8 50
Rdn7 dn7_source dn7 50
Rdn6 dn6_source dn6 50
Rdn5 dn5_source dn5 50
Rdn4 dn4_source dn4 50
Rdn3 dn3_source dn3 50
Rdn2 dn2_source dn2 50
Rdn1 dn1_source dn1 50
Rdn0 dn0_source dn0 50

* comparator controls held as in the high phase of D1 to D6, clock low, after the
* reset that the stimulus opens at the start
Vbias_en bias_en_source 0 {dvdd}
Rbias_en bias_en_source bias_en 50
Ven en_source 0 {dvdd}
Ren en_source en 50
Vln ln_source 0 0
Rln ln_source ln 50
Rrst rst_source rst 50
Vcmp_en cmp_en_source 0 0
Rcmp_en cmp_en_source cmp_en 50
Vclk clk_source 0 0
Rclk clk_source clk 50
XCdec dec avss cparasitic c=5f

xadc avdd avdd avss vref vinp vinn clk sample bias_en en ln rst cmp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec sar_core

.include stimulus.inc

* A looser truncation error takes a fifth of the time points. The settled steps move by
* under 1 uV and the held values by about 20 uV, both alike on the two plates.
.option trtol=15

* KLU takes 12 to 18% off the transient at tt, with every parameter within 1 uV.
.option klu

.control
save v(xadc.topp) v(xadc.topn) v(vinp) v(vinn) v(vinp_source) v(vinn_source)
tran 0.1n $&front_end_stop 0 $&front_end_step
set wr_singlescale
set wr_vecnames
wrdata front_end.txt v(xadc.topp) v(xadc.topn) v(vinp) v(vinn) v(vinp_source) v(vinn_source)
.endc

.end
