* VCO tail and coil centre-tap bias, supply-independent, with no switch in the tail

* The tail base is a Vbe multiplier fed by a PTAT current from a self-biased loop,
* so the degeneration carries Vbe(qm)/6 (CTAT) plus VT ln(density ratio) (PTAT),
* about 87 mV, and only the rppd and HBT corners move the current.

.subckt vco_tail vcc en tail vbias park0 park1 park2 park3 parkb0 parkb1 parkb2 parkb3 gnd

* PTAT loop, always on: q1 (Nx=1) diode at x fed by mp2, q2 (Nx=8) with r1,
* I0 = VT ln8 / r1, about 0.25 mA a branch
xmp1 g1 g1 vcc vcc sg13_lv_pmos w=40u l=2u ng=8 as=11.6p ad=11.6p ps=84.6u pd=84.6u
xmp2 x g1 vcc vcc sg13_lv_pmos w=40u l=2u ng=8 as=11.6p ad=11.6p ps=84.6u pd=84.6u
xq1 x x gnd gnd npn13G2 Nx=1
xq2 g1 x e2 gnd npn13G2 Nx=8
xr1 e2 gnd gnd rppd w=1u l=8u b=0 m=10

* start-up: qs matches qd and pulls the rs current out of g1 (about 16 uA at
* vcc = 1.1 V, 63 uA in rs once running) until the loop runs. qo, a copy of q1
* fed through 50 kohm, then sinks the rs current and holds sd low. The emitter
* of qs must not go to x, because q1 takes that current and the loop then starts
* from a few pA. qo is an npn rather than an nmos because a 1 ns ramp couples x
* up by about 0.6 V with no current in the loop, and its base resistor keeps it
* out of deep saturation, where the startup bench's first time point failed.
xrs vcc sd gnd rppd w=1u l=8u b=9
xqd sd sd gnd gnd npn13G2 Nx=8
xqs g1 sd gnd gnd npn13G2 Nx=8
xrqo x qo gnd rppd w=0.5u l=100u b=0
xqo sd qo gnd gnd npn13G2 Nx=1

* gate filter and the output device, four loop units, about 1 mA. cf returns
* to vcc, so g3 rides up with the supply and the pmos stays off through a
* ramp. The tail then rises from below with the filter (about 0.3 us). With
* cf on ground, g3 started low and the core ran 21 % over its current at
* highf_cold on a 1 us ramp of every rail.
xrf g1 g3 gnd rppd w=1u l=8u b=9
xcf1 g3 vcc cap_cmim w=60u l=60u
xcf2 g3 vcc cap_cmim w=60u l=60u
xmp3 b g3 vcc vcc sg13_lv_pmos w=160u l=2u ng=32 as=46.4p ad=46.4p ps=339u pd=339u

* Vbe multiplier at the tail base: v(b) = Vbe(qm) * (1 + 1/6)
xqm b bm gnd gnd npn13G2 Nx=2
xra b bm gnd rppd w=1u l=8u b=0 m=6
xrb bm gnd gnd rppd w=1u l=8u b=0

* enable: an inverter on vcc and an nmos shunt that grounds the tail base while
* en is low; off, and so silent, while en is high
xmip enb en vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmin enb en gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmen b enb gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u

* tail: an always-on Nx=12 device at about 11.5 mA, the current of bands 0 to 3,
* over rppd degeneration; no switch in any emitter. Band 3 at vtune 1.2 V sets
* its size: at slow MOS, 85 C and low supply with wcs passives that band is
* close to its start threshold below about 10 mA.
xqt tail b et gnd npn13G2 Nx=12
xrt et gnd gnd rppd w=13.8u l=1u b=0 m=3

* Four segments of 6, 5.8, 4.8 and 1.9 mA (segment 3 turns on first), one for
* each trim section that is not parked, so the current grows from band 0 to
* band 15 with the tank's loss and the swing varies less across bands.
* Segment 3 is small because the always-on device already carries most of
* what bands 4 to 7 need. A parked bit opens the pmos from the tail base, and
* 100 kohm to the bit's complement then holds the segment's base at ground. An
* nmos shunt there conducted together with the pmos for a few ps at every park
* edge and pulled the tail base down. While the segment runs, the resistor
* feeds b 1 to 4 uA from the complement's high level. Nothing switches in an
* emitter.
xqs0 tail s0 es0 gnd npn13G2 Nx=6
xrs0 es0 gnd gnd rppd w=24.1u l=1u b=0
xps0 b park0 s0 vcc sg13_lv_pmos w=10u l=0.13u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u
xrp0 s0 parkb0 gnd rppd w=0.5u l=48u b=3
xqs1 tail s1 es1 gnd npn13G2 Nx=6
xrs1 es1 gnd gnd rppd w=22.1u l=1u b=0
xps1 b park1 s1 vcc sg13_lv_pmos w=10u l=0.13u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u
xrp1 s1 parkb1 gnd rppd w=0.5u l=48u b=3
xqs2 tail s2 es2 gnd npn13G2 Nx=5
xrs2 es2 gnd gnd rppd w=18.1u l=1u b=0
xps2 b park2 s2 vcc sg13_lv_pmos w=10u l=0.13u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u
xrp2 s2 parkb2 gnd rppd w=0.5u l=48u b=3
xqs3 tail s3 es3 gnd npn13G2 Nx=2
xrs3 es3 gnd gnd rppd w=7u l=1u b=0
xps3 b park3 s3 vcc sg13_lv_pmos w=10u l=0.13u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u
xrp3 s3 parkb3 gnd rppd w=0.5u l=48u b=3

* trickle, about 20 uA while en is low: the pair's emitters (and the 3 pF C_T
* of the core) then sit within 0.2 V of their running level, so the tail does
* not have to pull that charge out of vbias when it turns on
xrtk tail gnd gnd rppd w=1u l=8u b=19

* Coil centre tap, vcc * 10/11 (about vcc - 0.13 V): a 0.7 V base swing then
* forward-biases the pair's base-collector junction by at most 0.57 V, and the tail
* keeps about 0.34 V at ss_cold. A divider of the same unit, because a transistor
* source here raised the tail node's noise at 1 MHz threefold.
xrx vcc vctap gnd rppd w=1u l=8u b=0 m=10
xrbot vctap gnd gnd rppd w=1u l=8u b=0
xcb1 vctap gnd cap_cmim w=60u l=60u
xcb2 vctap gnd cap_cmim w=60u l=60u
xcb3 vctap gnd cap_cmim w=60u l=60u
xcb4 vctap gnd cap_cmim w=60u l=60u

* About 20 ohm between the decoupled tap and the coil: invisible to the
* differential mode, whose centre tap is a virtual ground, it leaves the common
* mode of the tank without a resonance, so the pair cannot oscillate in common mode
xrcm vctap vbias gnd rppd w=10u l=0.6u b=0

.ends vco_tail
