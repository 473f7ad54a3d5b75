* Differential capacitor DAC

* Plates named by their count of 1.6 um unit squares
* The kit adds 40 aF/um of fringe to 1.5 fF/um2 of area, so one plate with the
* area of 256 squares falls 8% short of them. Each plate of up to eight squares
* is sized to match their area and fringe together, and larger groups are built
* from eight-square plates, which keeps the bit ratios at the capacitor corners.
* The square is 1.6 um so that a side holds 4.2 pF (3.8 pF at bcs). The top plate
* carries about 115 fF at ff_hot outside the array (comparator input near 60 fF,
* sampler, wires), which the converter's gain sees, and this keeps it under 3%.
.subckt cdac_plate1 top bottom
XC1 top bottom cap_cmim w=1.6u l=1.6u
.ends cdac_plate1

.subckt cdac_plate2 top bottom
XC1 top bottom cap_cmim w=2.225u l=2.345u
.ends cdac_plate2

.subckt cdac_plate4 top bottom
XC1 top bottom cap_cmim w=3.115u l=3.395u
.ends cdac_plate4

.subckt cdac_plate8 top bottom
XC1 top bottom cap_cmim w=4.5u l=4.745u
.ends cdac_plate8

.subckt cdac_plate16 top bottom
X1 top bottom cdac_plate8
X2 top bottom cdac_plate8
.ends cdac_plate16

.subckt cdac_plate32 top bottom
X1 top bottom cdac_plate16
X2 top bottom cdac_plate16
.ends cdac_plate32

.subckt cdac_plate64 top bottom
X1 top bottom cdac_plate32
X2 top bottom cdac_plate32
.ends cdac_plate64

.subckt cdac_plate128 top bottom
X1 top bottom cdac_plate64
X2 top bottom cdac_plate64
.ends cdac_plate128

.subckt cdac_plate256 top bottom
X1 top bottom cdac_plate128
X2 top bottom cdac_plate128
.ends cdac_plate256

* Bottom-plate driver on the reference
* Inputs swing to dvdd, above vref, which only turns the PMOS harder off.
.subckt cdac_inverter vref avss in out wp=0.15u wn=0.15u
XMP out in vref vref sg13_lv_pmos w={wp} l=0.13u ng=1
XMN out in avss avss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends cdac_inverter

.subckt cdac vref avss topp topn up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0

* Bit 8, 256 squares a half
* Drivers shrink with the plate down to minimum width. They scale with the
* plate from a 1 um PMOS that settled bit 8 of a 2.2 pF array in 11 ns at
* ss_cold; wider drivers would only add leakage on vref.
XDPA8 vref avss dn8 pa8 cdac_inverter wp=2u wn=0.8u
XDPB8I vref avss up8 upi8 cdac_inverter wp=0.6u wn=0.25u
XDPB8 vref avss upi8 pb8 cdac_inverter wp=2u wn=0.8u
XDNA8 vref avss up8 na8 cdac_inverter wp=2u wn=0.8u
XDNB8I vref avss dn8 dni8 cdac_inverter wp=0.6u wn=0.25u
XDNB8 vref avss dni8 nb8 cdac_inverter wp=2u wn=0.8u
XCPA8 topp pa8 cdac_plate256
XCPB8 topp pb8 cdac_plate256
XCNA8 topn na8 cdac_plate256
XCNB8 topn nb8 cdac_plate256

* Bit 7
XDPA7 vref avss dn7 pa7 cdac_inverter wp=1u wn=0.4u
XDPB7I vref avss up7 upi7 cdac_inverter wp=0.3u
XDPB7 vref avss upi7 pb7 cdac_inverter wp=1u wn=0.4u
XDNA7 vref avss up7 na7 cdac_inverter wp=1u wn=0.4u
XDNB7I vref avss dn7 dni7 cdac_inverter wp=0.3u
XDNB7 vref avss dni7 nb7 cdac_inverter wp=1u wn=0.4u
XCPA7 topp pa7 cdac_plate128
XCPB7 topp pb7 cdac_plate128
XCNA7 topn na7 cdac_plate128
XCNB7 topn nb7 cdac_plate128

* Bit 6
XDPA6 vref avss dn6 pa6 cdac_inverter wp=0.5u wn=0.2u
XDPB6I vref avss up6 upi6 cdac_inverter
XDPB6 vref avss upi6 pb6 cdac_inverter wp=0.5u wn=0.2u
XDNA6 vref avss up6 na6 cdac_inverter wp=0.5u wn=0.2u
XDNB6I vref avss dn6 dni6 cdac_inverter
XDNB6 vref avss dni6 nb6 cdac_inverter wp=0.5u wn=0.2u
XCPA6 topp pa6 cdac_plate64
XCPB6 topp pb6 cdac_plate64
XCNA6 topn na6 cdac_plate64
XCNB6 topn nb6 cdac_plate64

* Bit 5
XDPA5 vref avss dn5 pa5 cdac_inverter wp=0.25u
XDPB5I vref avss up5 upi5 cdac_inverter
XDPB5 vref avss upi5 pb5 cdac_inverter wp=0.25u
XDNA5 vref avss up5 na5 cdac_inverter wp=0.25u
XDNB5I vref avss dn5 dni5 cdac_inverter
XDNB5 vref avss dni5 nb5 cdac_inverter wp=0.25u
XCPA5 topp pa5 cdac_plate32
XCPB5 topp pb5 cdac_plate32
XCNA5 topn na5 cdac_plate32
XCNB5 topn nb5 cdac_plate32

* Bit 4
XDPA4 vref avss dn4 pa4 cdac_inverter
XDPB4I vref avss up4 upi4 cdac_inverter
XDPB4 vref avss upi4 pb4 cdac_inverter
XDNA4 vref avss up4 na4 cdac_inverter
XDNB4I vref avss dn4 dni4 cdac_inverter
XDNB4 vref avss dni4 nb4 cdac_inverter
XCPA4 topp pa4 cdac_plate16
XCPB4 topp pb4 cdac_plate16
XCNA4 topn na4 cdac_plate16
XCNB4 topn nb4 cdac_plate16

* Bit 3
XDPA3 vref avss dn3 pa3 cdac_inverter
XDPB3I vref avss up3 upi3 cdac_inverter
XDPB3 vref avss upi3 pb3 cdac_inverter
XDNA3 vref avss up3 na3 cdac_inverter
XDNB3I vref avss dn3 dni3 cdac_inverter
XDNB3 vref avss dni3 nb3 cdac_inverter
XCPA3 topp pa3 cdac_plate8
XCPB3 topp pb3 cdac_plate8
XCNA3 topn na3 cdac_plate8
XCNB3 topn nb3 cdac_plate8

* Bit 2
XDPA2 vref avss dn2 pa2 cdac_inverter
XDPB2I vref avss up2 upi2 cdac_inverter
XDPB2 vref avss upi2 pb2 cdac_inverter
XDNA2 vref avss up2 na2 cdac_inverter
XDNB2I vref avss dn2 dni2 cdac_inverter
XDNB2 vref avss dni2 nb2 cdac_inverter
XCPA2 topp pa2 cdac_plate4
XCPB2 topp pb2 cdac_plate4
XCNA2 topn na2 cdac_plate4
XCNB2 topn nb2 cdac_plate4

* Bit 1
XDPA1 vref avss dn1 pa1 cdac_inverter
XDPB1I vref avss up1 upi1 cdac_inverter
XDPB1 vref avss upi1 pb1 cdac_inverter
XDNA1 vref avss up1 na1 cdac_inverter
XDNB1I vref avss dn1 dni1 cdac_inverter
XDNB1 vref avss dni1 nb1 cdac_inverter
XCPA1 topp pa1 cdac_plate2
XCPB1 topp pb1 cdac_plate2
XCNA1 topn na1 cdac_plate2
XCNB1 topn nb1 cdac_plate2

* Bit 0
XDPA0 vref avss dn0 pa0 cdac_inverter
XDPB0I vref avss up0 upi0 cdac_inverter
XDPB0 vref avss upi0 pb0 cdac_inverter
XDNA0 vref avss up0 na0 cdac_inverter
XDNB0I vref avss dn0 dni0 cdac_inverter
XDNB0 vref avss dni0 nb0 cdac_inverter
XCPA0 topp pa0 cdac_plate1
XCPB0 topp pb0 cdac_plate1
XCNA0 topn na0 cdac_plate1
XCNB0 topn nb0 cdac_plate1

* Dummies
XCPD topp avss cdac_plate2
XCND topn avss cdac_plate2

* Reference decoupling, at least 10 pF at the bcs corner
XCR1 vref avss cap_cmim w=45u l=45u
XCR2 vref avss cap_cmim w=45u l=45u
XCR3 vref avss cap_cmim w=45u l=45u
XCR4 vref avss cap_cmim w=45u l=45u

* Estimated wire loads, top plates
* Routing grows with the side of the array, 1.37 times that of a 2.2 pF one.
XCWTP topp avss cparasitic c=21f
XCWTN topn avss cparasitic c=21f

* Estimated wire loads, bottom plates of bits 8 to 5
XCWPA8 pa8 avss cparasitic c=27f
XCWPB8 pb8 avss cparasitic c=27f
XCWNA8 na8 avss cparasitic c=27f
XCWNB8 nb8 avss cparasitic c=27f
XCWPA7 pa7 avss cparasitic c=14f
XCWPB7 pb7 avss cparasitic c=14f
XCWNA7 na7 avss cparasitic c=14f
XCWNB7 nb7 avss cparasitic c=14f
XCWPA6 pa6 avss cparasitic c=7f
XCWPB6 pb6 avss cparasitic c=7f
XCWNA6 na6 avss cparasitic c=7f
XCWNB6 nb6 avss cparasitic c=7f
XCWPA5 pa5 avss cparasitic c=4f
XCWPB5 pb5 avss cparasitic c=4f
XCWNA5 na5 avss cparasitic c=4f
XCWNB5 nb5 avss cparasitic c=4f

.ends cdac
