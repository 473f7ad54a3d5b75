* StrongARM latch with SR output

.subckt latch avdd avss clk cmp_en inp inn dec done

* strobe gate, clock first so nothing toggles while cmp_en is low
XMcep cmp_en_b cmp_en avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
XMcen cmp_en_b cmp_en avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMgp1 gate_mid cmp_en_b avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1
XMgp2 strobe clk gate_mid avdd sg13_lv_pmos w=2u l=0.13u ng=1
XMgn1 strobe clk avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMgn2 strobe cmp_en_b avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsbp strobe_b strobe avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsbn strobe_b strobe avss avss sg13_lv_nmos w=1u l=0.13u ng=1

* weak tail and loaded integration nodes, slow on purpose to cut the latch noise
XMt tail strobe_b avdd avdd sg13_lv_pmos w=0.5u l=1u ng=1
XCia mida avss cap_cmim w=7u l=7u
XCib midb avss cap_cmim w=7u l=7u

* input pair
XM1 mida inp tail avdd sg13_lv_pmos w=2u l=0.25u ng=2
XM2 midb inn tail avdd sg13_lv_pmos w=2u l=0.25u ng=2

* cross-coupled pair
XM3 outa outb mida avdd sg13_lv_pmos w=1u l=0.13u ng=1
XM4 outb outa midb avdd sg13_lv_pmos w=1u l=0.13u ng=1
XM5 outa outb avss avss sg13_lv_nmos w=1u l=0.13u ng=1
XM6 outb outa avss avss sg13_lv_nmos w=1u l=0.13u ng=1

* reset to avss while the strobe is low
XMr1 outa strobe_b avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMr2 outb strobe_b avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMr3 mida strobe_b avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMr4 midb strobe_b avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output buffers
* Equal inverters isolate the latch outputs from the SR latch, whose input capacitance
* depends on the held decision and would otherwise bias the next one. They switch well
* above the level where a metastable latch hovers (about 0.45 V), so a slow decision
* never drives the SR latch with two middle levels.
XMbap outa_b outa avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1
XMban outa_b outa avss avss sg13_lv_nmos w=0.3u l=1u ng=1
XMbbp outb_b outb avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1
XMbbn outb_b outb avss avss sg13_lv_nmos w=0.3u l=1u ng=1

* SR latch, set by outb and reset by outa, both active low after the buffers
XMs1pa q outb_b avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMs1pb q qb avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMs1na q outb_b q_mid avss sg13_lv_nmos w=1u l=0.13u ng=1
XMs1nb q_mid qb avss avss sg13_lv_nmos w=1u l=0.13u ng=1
XMs2pa qb outa_b avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMs2pb qb q avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMs2na qb outa_b qb_mid avss sg13_lv_nmos w=1u l=0.13u ng=1
XMs2nb qb_mid q avss avss sg13_lv_nmos w=1u l=0.13u ng=1

* output inverter
XMop dec qb avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
XMon dec qb avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1

* decision flag, high from the split of the buffered outputs to the end of the strobe
* Two series stacks in opposite order make the NAND load both buffered outputs alike, so
* the flag adds no offset to the next decision.
XMdpa done outa_b avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMdpb done outb_b avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMdna done outa_b done_a avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdnb done_a outb_b avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdnc done outb_b done_b avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdnd done_b outa_b avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends latch
