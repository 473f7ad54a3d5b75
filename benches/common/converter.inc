* Converter with supplies, clock and conversion logic

* Every deck starts its transient from zero with uic, as at power-up with pd high. At the
* operating point the logic has not yet applied its reset, so the sampler is open and the
* top plates float, and at ss_cold ngspice found no operating point.

.param tclk = {1/14e6}

* supplies through their source impedance
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 1
Vvref vref_src 0 {vref}
Rvref vref_src vref 10
Vavss avss 0 0

* bench clock, 1 ns edges through 50 ohm
Vclk clk_src 0 pulse(0 {dvdd} 0 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 50

* conversion logic, co-simulated in Icarus from the RTL
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
.model logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={dvdd} t_rise=100p t_fall=100p
alogic_in [clk pd dec] [clk_d pd_d dec_d] logic_in
alogic [clk_d pd_d dec_d]
+ [sample_d bias_en_d en_d ln_d rst_d cmp_en_d
+ up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d] sar_logic
alogic_out
+ [sample_d bias_en_d en_d ln_d rst_d cmp_en_d
+ up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [sample bias_en en ln rst cmp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] logic_out

* converter
.include $ROOT/cells/sar_adc.spice
* the comparator's supply through a sense source
Vcmp_sense avdd avdd_cmp 0
xadc avdd avdd_cmp avss vref vinp vinn clk sample bias_en en ln rst cmp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec sar_core
