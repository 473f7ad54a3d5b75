* Beta-multiplier bias

.subckt bias avdd avss bias_en vbp

* enable buffer
XMBP1 enb bias_en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMBN1 enb bias_en avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBP2 en enb avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMBN2 en enb avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1

* pmos mirror, each device one vbp unit
XMP1 vbn vbp avdd avdd sg13_lv_pmos w=2u l=1u ng=1
XMP2 vbn vbp avdd avdd sg13_lv_pmos w=2u l=1u ng=1
XMP3 vbp vbp avdd avdd sg13_lv_pmos w=2u l=1u ng=1
XMP4 vbp vbp avdd avdd sg13_lv_pmos w=2u l=1u ng=1

* nmos pair, ratio 8
XMN1 vbn vbn avss avss sg13_lv_nmos w=2u l=0.5u ng=1
XMN2A vbp vbn nr avss sg13_lv_nmos w=2u l=0.5u ng=1
XMN2B vbp vbn nr avss sg13_lv_nmos w=2u l=0.5u ng=1
XMN2C vbp vbn nr avss sg13_lv_nmos w=2u l=0.5u ng=1
XMN2D vbp vbn nr avss sg13_lv_nmos w=2u l=0.5u ng=1
XMN2E vbp vbn nr avss sg13_lv_nmos w=2u l=0.5u ng=1
XMN2F vbp vbn nr avss sg13_lv_nmos w=2u l=0.5u ng=1
XMN2G vbp vbn nr avss sg13_lv_nmos w=2u l=0.5u ng=1
XMN2H vbp vbn nr avss sg13_lv_nmos w=2u l=0.5u ng=1

* degeneration
* XMRS opens the resistor in power-down. Without it the ratio-8 stack leaks
* a few hundred nA at ff_hot from the clamped vbp through the resistor.
XR1 nr nrb avss rhigh w=1u l=28.5u
XMRS nrb en avss avss sg13_lv_nmos w=2u l=0.13u ng=1

* power-down clamps
XMCP vbp en avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
XMCN vbn enb avss avss sg13_lv_nmos w=1u l=0.13u ng=1

* start-up
* XMDEF pulls sense high until the core conducts, and XMINJ then drives current
* from vbp into vbn. XMSW is the only device that keeps XMDEF from fighting
* XMHOLD in power-down. The arm node is set by the first core current and is
* cleared only in power-down, so the kick fires once for every release.
XMSW sup enb avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDEF sense arm sup avdd sg13_lv_pmos w=0.15u l=1.2u ng=1
XMARM arm vbp avdd avdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMCLR arm enb avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSEN sense vbn avss avss sg13_lv_nmos w=2u l=0.5u ng=1
XMHOLD sense enb avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMINJ vbp sense vbn avss sg13_lv_nmos w=1u l=0.13u ng=1

.ends bias
