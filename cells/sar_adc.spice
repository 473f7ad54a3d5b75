* hydel-sar analog top

.subckt sar_adc avdd avss vref vinp vinn clk sample bias_en en ln rst cmp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec
xcore avdd avdd avss vref vinp vinn clk sample bias_en en ln rst cmp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec sar_core
.ends sar_adc

* The comparator's supply has a port of its own, so that a testbench can read its current.
.subckt sar_core avdd avdd_cmp avss vref vinp vinn clk sample bias_en en ln rst cmp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec

xbias avdd avss bias_en vbp bias
xsampler avdd avss vref sample vinp vinn topp topn sampler
xdac vref avss topp topn up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cdac
xcmp avdd_cmp avss vbp topp topn clk cmp_en en ln rst dec comparator

* estimated wire loads between blocks
XCw_topp topp avss cparasitic c=25f
XCw_topn topn avss cparasitic c=25f
XCw_vbp vbp avss cparasitic c=15f
XCw_clk clk avss cparasitic c=20f
XCw_dec dec avss cparasitic c=10f
.ends sar_core
