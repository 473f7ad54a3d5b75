* Top-plate sampling switches

* Well that follows node while track is high and rests on avdd in hold
.subckt sampler_nwell well node track track_b avdd avss
XMT_N node track well avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT_P node track_b well avdd sg13_lv_pmos w=1u l=0.13u ng=1
XMH well track avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends sampler_nwell

.subckt sampler avdd avss sample vinp vinn topp topn

* Each side is a T of two gates with its middle clamped to the input common mode in hold,
* so a plate held near mid-scale sees almost no voltage across the inner gate. Channels
* stay at 0.13 um because longer ones leak more in this kit.

* Every PMOS switch sits in its own n-well, which follows the switch's input-side terminal
* while tracking and goes to avdd in hold. This removes the PMOS body effect that closes
* both devices near 0.55 V at ss_cold, and no junction is forward biased in hold. The
* n-well to substrate loads are estimates until the layout exists. The NMOS switches stay
* on the substrate, because with isolbox p-wells the whole converter found no operating
* point.

* sample buffer
* The inner gate opens first and sets the sampling instant, so the outer gate's channel
* charge goes to the input rather than the plate. The wells switch with the outer gate,
* after the plate is isolated. The clamp closes last.
XMA_P inner_b sample avdd avdd sg13_lv_pmos w=12u l=0.13u ng=2
XMA_N inner_b sample avss avss sg13_lv_nmos w=6u l=0.13u ng=1
XMB_P inner inner_b avdd avdd sg13_lv_pmos w=8u l=0.13u ng=2
XMB_N inner inner_b avss avss sg13_lv_nmos w=4u l=0.13u ng=1
XMC_P outer_b inner avdd avdd sg13_lv_pmos w=12u l=0.13u ng=2
XMC_N outer_b inner avss avss sg13_lv_nmos w=6u l=0.13u ng=1
XMD_P outer outer_b avdd avdd sg13_lv_pmos w=24u l=0.13u ng=5
XMD_N outer outer_b avss avss sg13_lv_nmos w=12u l=0.13u ng=2
XME_P hold outer avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XME_N hold outer avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1

* input common mode, about 480 kohm from each input
XRCP vinp common avss rhigh w=0.5u l=148u
XRCN vinn common avss rhigh w=0.5u l=148u

* The inner NMOS width trades on-resistance below mid-scale at ss_cold against its
* off-state leakage at ff_hot, which sets the droop of a plate held at 0 V. The outer
* gate can be wide because its charge and junctions load the input, not the plate.
* The plate and the middle node take the drains, the shared inner diffusions of an even
* finger count, to keep their junctions small.

* p side
XMPON midp outer vinp avss sg13_lv_nmos w=80u l=0.13u ng=16
XMPOP midp outer_b vinp p_outer_nwell sg13_lv_pmos w=160u l=0.13u ng=32
XMPIN topp inner midp avss sg13_lv_nmos w=10u l=0.13u ng=2
XMPIP topp inner_b midp p_inner_nwell sg13_lv_pmos w=24u l=0.13u ng=4
XMPM midp hold common avss sg13_lv_nmos w=0.5u l=0.13u ng=1

* p side wells
XWPON p_outer_nwell vinp outer outer_b avdd avss sampler_nwell
XWPIN p_inner_nwell midp outer outer_b avdd avss sampler_nwell
XCPO p_outer_nwell avss cparasitic c=50f
XCPI p_inner_nwell avss cparasitic c=14f

* n side
XMNON midn outer vinn avss sg13_lv_nmos w=80u l=0.13u ng=16
XMNOP midn outer_b vinn n_outer_nwell sg13_lv_pmos w=160u l=0.13u ng=32
XMNIN topn inner midn avss sg13_lv_nmos w=10u l=0.13u ng=2
XMNIP topn inner_b midn n_inner_nwell sg13_lv_pmos w=24u l=0.13u ng=4
XMNM midn hold common avss sg13_lv_nmos w=0.5u l=0.13u ng=1

* n side wells
XWNON n_outer_nwell vinn outer outer_b avdd avss sampler_nwell
XWNIN n_inner_nwell midn outer outer_b avdd avss sampler_nwell
XCNO n_outer_nwell avss cparasitic c=50f
XCNI n_inner_nwell avss cparasitic c=14f

.ends sampler
