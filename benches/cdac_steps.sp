* DAC bit steps

.csparam dvdd_level={dvdd}
.csparam vref_level={vref}

* Supplies and reference
Vavdd avdd_source 0 {vdd}
Ravdd avdd_source avdd 1
Vavss avss_source 0 0
Ravss avss_source avss 1
Vvref vref_source 0 {vref}
Rvref vref_source vref 10

* Input common mode through the source impedance
Vcm cm_source 0 0.45
Rinp cm_source vinp 500
Rinn cm_source vinn 500

* Track the input common mode, then hold
Vsample sample_source 0 pulse({dvdd} 0 299n 1n 1n 10u 20u)
Rsample sample_source sample 50
XS avdd avss vref sample vinp vinn topp topn sampler

* Bit pulses from bit 8 down, 240 ns a bit: dn high 60 ns, then up high 60 ns
Vdn8 dn8_source 0 pulse(0 {dvdd} 400n 1n 1n 60n 10u)
Vup8 up8_source 0 pulse(0 {dvdd} 520n 1n 1n 60n 10u)
Vdn7 dn7_source 0 pulse(0 {dvdd} 640n 1n 1n 60n 10u)
Vup7 up7_source 0 pulse(0 {dvdd} 760n 1n 1n 60n 10u)
Vdn6 dn6_source 0 pulse(0 {dvdd} 880n 1n 1n 60n 10u)
Vup6 up6_source 0 pulse(0 {dvdd} 1000n 1n 1n 60n 10u)
Vdn5 dn5_source 0 pulse(0 {dvdd} 1120n 1n 1n 60n 10u)
Vup5 up5_source 0 pulse(0 {dvdd} 1240n 1n 1n 60n 10u)
Vdn4 dn4_source 0 pulse(0 {dvdd} 1360n 1n 1n 60n 10u)
Vup4 up4_source 0 pulse(0 {dvdd} 1480n 1n 1n 60n 10u)
Vdn3 dn3_source 0 pulse(0 {dvdd} 1600n 1n 1n 60n 10u)
Vup3 up3_source 0 pulse(0 {dvdd} 1720n 1n 1n 60n 10u)
Vdn2 dn2_source 0 pulse(0 {dvdd} 1840n 1n 1n 60n 10u)
Vup2 up2_source 0 pulse(0 {dvdd} 1960n 1n 1n 60n 10u)
Vdn1 dn1_source 0 pulse(0 {dvdd} 2080n 1n 1n 60n 10u)
Vup1 up1_source 0 pulse(0 {dvdd} 2200n 1n 1n 60n 10u)
Vdn0 dn0_source 0 pulse(0 {dvdd} 2320n 1n 1n 60n 10u)
Vup0 up0_source 0 pulse(0 {dvdd} 2440n 1n 1n 60n 10u)
Rdn8 dn8_source dn8 50
Rup8 up8_source up8 50
Rdn7 dn7_source dn7 50
Rup7 up7_source up7 50
Rdn6 dn6_source dn6 50
Rup6 up6_source up6 50
Rdn5 dn5_source dn5 50
Rup5 up5_source up5 50
Rdn4 dn4_source dn4 50
Rup4 up4_source up4 50
Rdn3 dn3_source dn3 50
Rup3 up3_source up3 50
Rdn2 dn2_source dn2 50
Rup2 up2_source up2 50
Rdn1 dn1_source dn1 50
Rup1 up1_source up1 50
Rdn0 dn0_source dn0 50
Rup0 up0_source up0 50

XDAC vref avss topp topn up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cdac

* Comparator with its bias, preamplifier on in LP and latch idle, as in D1 to D6
XB avdd avss bias_en vbp bias
XCMP avdd avss vbp topp topn clk cmp_en en ln rst dec comparator
Vbias_en bias_en_source 0 {dvdd}
Rbias_en bias_en_source bias_en 50
Ven en_source 0 {dvdd}
Ren en_source en 50
Vln ln_source 0 0
Rln ln_source ln 50
Vrst rst_source 0 0
Rrst rst_source rst 50
Vcmp_en cmp_en_source 0 0
Rcmp_en cmp_en_source cmp_en 50
Vclk clk_source 0 0
Rclk clk_source clk 50
XCdec dec avss cparasitic c=5f

* Estimated wire loads between the blocks, as in the converter's top
XCWP topp avss cparasitic c=25f
XCWN topn avss cparasitic c=25f

.tran 0.5n 2.8u

.control
save v(topp) v(topn) v(dn8) v(up8) i(Vvref)
run

let diff = v(topp) - v(topn)
let common = (v(topp) + v(topn)) / 2
let step_dn = vector(9) * 0
let step_up = vector(9) * 0
let cm_shift = vector(18) * 0

* Measure each settled step in both directions
foreach bit 8 7 6 5 4 3 2 1 0
  let t_start = 400n + (8 - $bit) * 240n
  let t_dn_before = t_start - 2n
  let t_dn_after = t_start + 58n
  let t_up_before = t_start + 118n
  let t_up_after = t_start + 178n
  unlet m_d0 m_d1 m_d2 m_d3 m_c0 m_c1 m_c2 m_c3
  meas tran m_d0 find diff at=$&t_dn_before
  meas tran m_d1 find diff at=$&t_dn_after
  meas tran m_d2 find diff at=$&t_up_before
  meas tran m_d3 find diff at=$&t_up_after
  meas tran m_c0 find common at=$&t_dn_before
  meas tran m_c1 find common at=$&t_dn_after
  meas tran m_c2 find common at=$&t_up_before
  meas tran m_c3 find common at=$&t_up_after
  let step_dn[$bit] = m_d0 - m_d1
  let step_up[$bit] = m_d3 - m_d2
  let cm_shift[2 * $bit] = abs(m_c1 - m_c0)
  let cm_shift[2 * $bit + 1] = abs(m_c3 - m_c2)
  let report_dn = step_dn[$bit]
  let report_up = step_up[$bit]
  let report_cm = 1000 * max(cm_shift[2 * $bit], cm_shift[2 * $bit + 1])
  echo "bit $bit: dn step $&report_dn V, up step $&report_up V, common-mode move $&report_cm mV"
end

* Step error is the worst |step / (2^K LSB) - 1| of either direction, with the
* LSB taken as the sum of that direction's nine steps over 511. A step that was
* not measured stays zero and withholds every figure below.
let measured = vecmin(step_dn) * vecmin(step_up)
if measured > 0
  let weight = 2 ^ vector(9)
  let lsb_dn = mean(step_dn) * 9 / 511
  let lsb_up = mean(step_up) * 9 / 511
  let error_dn = abs(step_dn / (weight * lsb_dn) - 1)
  let error_up = abs(step_up / (weight * lsb_up) - 1)
  foreach bit 8 7 6 5 4 3 2 1 0
    let report_dn = 100 * error_dn[$bit]
    let report_up = 100 * error_up[$bit]
    echo "bit $bit: dn error $&report_dn %, up error $&report_up %"
  end
  let step_error = 100 * vecmax(error_dn)
  if vecmax(error_up) > vecmax(error_dn)
    let step_error = 100 * vecmax(error_up)
  end
  echo "step_error_pct = $&step_error"

  * Report the same errors in LSB, as a code step would see them
  let error_lsb = vecmax(error_dn * weight)
  if vecmax(error_up * weight) > error_lsb
    let error_lsb = vecmax(error_up * weight)
  end
  echo "step_error_lsb = $&error_lsb"

  * Report the largest settled common-mode move of any step
  let cm_move = 1000 * vecmax(cm_shift)
  echo "cm_move_mv = $&cm_move"
  let msb_step = 1000 * step_dn[8]
  echo "msb_step_mv = $&msb_step"

  * Read the top-plate parasitic from the MSB step, whose ideal is vref/2
  let parasitic = 100 * (vref_level / 2 / step_dn[8] - 1)
  echo "plate_parasitic_pct = $&parasitic"

  * Settle bit 8 to a quarter LSB, from its input at half swing
  let band = 0.25 * lsb_dn
  let half = dvdd_level / 2
  meas tran m_edge_dn when v(dn8)=$&half rise=1
  meas tran m_edge_up when v(up8)=$&half rise=1
  meas tran m_final_dn find diff at=458n
  meas tran m_final_up find diff at=578n
  let outside_dn = abs(diff - m_final_dn) - band
  let outside_up = abs(diff - m_final_up) - band
  meas tran m_settled_dn when outside_dn=0 fall=last from=$&m_edge_dn to=458n
  meas tran m_settled_up when outside_up=0 fall=last from=$&m_edge_up to=578n
  let settle = 0
  let settle = 1e9 * (m_settled_dn - m_edge_dn)
  if m_settled_up - m_edge_up > m_settled_dn - m_edge_dn
    let settle = 1e9 * (m_settled_up - m_edge_up)
  end
  if settle > 0
    echo "settle_ns = $&settle"
  end
end

* Average the reference current with every input low
let vref_leak = 0
meas tran m_vref_current avg i(Vvref) from=2.6u to=2.8u
let vref_leak = 1e6 * abs(m_vref_current)
if vref_leak > 0
  echo "vref_leak_ua = $&vref_leak"
end
.endc

.end
