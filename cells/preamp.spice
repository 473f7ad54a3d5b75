* Two-mode preamplifier

.subckt preamp avdd avss vbp inp inn outp outn en ln rst done

* buffer the control inputs
XMenp en_b en avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
XMenn en_b en avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMen2p en_on en_b avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMen2n en_on en_b avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1

* low-noise configuration in LN mode and while the reset is closed
* After a full-scale decision the pair's common source sits about 0.2 V low, and the LP
* tail alone takes over 40 ns to lift it back, so the next decision would see a pair that
* is still off. The reset therefore runs the LN tail units, with the LN loads so that the
* output common mode stays put.
XMlnp ln_mid ln avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1
XMlnrp ln_b rst_on ln_mid avdd sg13_lv_pmos w=2u l=0.13u ng=1
XMlnn ln_b ln avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMlnrn ln_b rst_on avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMln2p ln_on ln_b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
XMln2n ln_on ln_b avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1

* reset from the logic or from the latch's decision
* The NOR's pull-up is slow on purpose. With the drawn wiring on rst_b it holds the reset
* for 7 ns (ff_hot) to 13 ns (ss_cold) after the rising edge, until the DAC step has settled
* at the inputs, because a preamplifier released into the rest of a full-scale step carries
* it into the next decision as memory.
XMrsp rst_or rst avdd avdd sg13_lv_pmos w=0.3u l=2.5u ng=1
XMrdp rst_b done rst_or avdd sg13_lv_pmos w=0.3u l=2.5u ng=1
XMrsn rst_b rst avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrdn rst_b done avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrs2p rst_on rst_b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrs2n rst_on rst_b avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1

* low-power tail, two bias units
XMt1 tail_lp vbp avdd avdd sg13_lv_pmos w=2u l=1u ng=1
XMt2 tail_lp vbp avdd avdd sg13_lv_pmos w=2u l=1u ng=1

* low-noise tail, four more units
XMt3 tail_ln vbp avdd avdd sg13_lv_pmos w=2u l=1u ng=1
XMt4 tail_ln vbp avdd avdd sg13_lv_pmos w=2u l=1u ng=1
XMt5 tail_ln vbp avdd avdd sg13_lv_pmos w=2u l=1u ng=1
XMt6 tail_ln vbp avdd avdd sg13_lv_pmos w=2u l=1u ng=1
XMsln tail_lp ln_b tail_ln avdd sg13_lv_pmos w=2u l=0.13u ng=1

* LN units' dump in LP
* The LN units keep running in LP, into this device, which holds tail_ln within some 50 mV of
* the level it takes in LN. Switched off instead, the units' drains jumped by about 0.25 V at
* every reset and kicked vbp by 13 to 22 mV, which still cut the LP tail at the next strobe.
* The dump opens with en low, so that no tail current flows between conversions.
XMdump tail_ln ln_on dump_on avdd sg13_lv_pmos w=0.3u l=1.5u ng=1
XMdumpen dump_on en_on avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1

* enable switch
XMsen common en_b tail_lp avdd sg13_lv_pmos w=2u l=0.13u ng=1

* input pair, wide so that it stays close to weak inversion at three times the current
* The well sits on avdd rather than on the common source. Tied to the common source, it let a
* large DAC step draw the depletion charge of the upper gate from one plate alone, which moved
* the top-plate common mode by 1.4 mV.
XM1 drn inp common avdd sg13_lv_pmos w=24u l=0.3u ng=4
XM2 drp inn common avdd sg13_lv_pmos w=24u l=0.3u ng=4

* cascodes with grounded gates hide the pair's drain capacitance from the outputs
* They are wide so that they stay out of triode at the LN current at ff_hot, where a
* 1 um cascode lost about 6% of the LN gain to its own output resistance.
XMc1 outn avss drn common sg13_lv_pmos w=4u l=0.3u ng=2
XMc2 outp avss drp common sg13_lv_pmos w=4u l=0.3u ng=2

* keep-alive
* A trickle into each pair drain keeps the idle cascode's source from collapsing after
* a large decision, which otherwise leaves D2 with memory of D1 at ss_cold. It is sized
* for the drawn core, whose wiring adds about 20 fF to each pair drain: at 1u/8u a 1 mV
* D2 after a -450 mV D1 came out wrong at ss_cold. The devices are long for matching and
* stay near the first cut's gate area, since their gates load vbp at start-up.
XMks keep en_b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
XMka drn vbp keep avdd sg13_lv_pmos w=1.5u l=6u ng=1
XMkb drp vbp keep avdd sg13_lv_pmos w=1.5u l=6u ng=1

* low-power loads
* The kit puts half of an rhigh's substrate capacitance on each terminal, which made the
* load itself the largest capacitance on the outputs. Narrower loads are faster but
* match worse, and their mismatch is the main term of the mode shift, so 0.95 um is a
* compromise between the LP time constant and the mode shift.
XRp outp avss avss rhigh w=0.95u l=129.6u
XRn outn avss avss rhigh w=0.95u l=129.6u

* low-noise load sections
* The switches sit at the output end so that the idle section leaves no RC stub on the
* outputs in low-power mode. The load in low-noise mode is about 8% above a third of
* the low-power load, which makes up the gain that the pair loses to moderate inversion.
* The keep-alive current, which does not scale with the mode, takes back part of the
* common-mode rise that this causes.
XMlrp outp ln_on lnrp avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMlrn outn ln_on lnrn avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRlp lnrp avss avss rhigh w=3u l=245.7u
XRln lnrn avss avss rhigh w=3u l=245.7u

* low-noise load capacitors
XClp outp lncp cap_cmim w=6.2u l=6.2u
XCln outn lncn cap_cmim w=6.2u l=6.2u
XMlcp lncp ln_on avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMlcn lncn ln_on avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1

* reset shorts
* The pair's drains are shorted as well as the outputs. After a full-scale decision the idle
* drain sits about 40 mV low for over 30 ns, and an output short alone leaves that memory in
* the next decision. The drain short is two halves in series, drawn as a mirrored pair, so
* that its channel charge reaches both drains alike when it opens.
XMrst outp rst_on outn avss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsdn drn rst_on drain_mid avss sg13_lv_nmos w=2u l=0.13u ng=1
XMsdp drp rst_on drain_mid avss sg13_lv_nmos w=2u l=0.13u ng=1

.ends preamp
