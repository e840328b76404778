* Degenerated npn tail mirrored from an npn reference, with enable

.subckt vco_tail vcc en tail vbias gnd

* reference: 0.75 mA through two 1 kohm rppd units in parallel
xrr1 vcc nref gnd rppd w=1u l=4u b=0
xrr2 vcc nref gnd rppd w=1u l=4u b=0
xqref nref nref eref gnd npn13G2 Nx=1
xreref eref sref gnd rppd w=2u l=0.5u b=0
xmref sref en gnd gnd sg13_lv_nmos w=10u l=0.13u ng=4 as=2.9p ad=2.9p ps=22.3u pd=22.3u
xcref nref gnd cap_cmim w=12u l=12u

* tail: three Nx=10 devices, 30 times the reference, 7.5 mA each (0.75 mA per Nx)
* degeneration about 60 mV: little headroom is left at ss_cold
xqt1 tail nref et1 gnd npn13G2 Nx=10
xqt2 tail nref et2 gnd npn13G2 Nx=10
xqt3 tail nref et3 gnd npn13G2 Nx=10
xret1 et1 st gnd rppd w=16u l=0.5u b=0
xret2 et2 st gnd rppd w=16u l=0.5u b=0
xret3 et3 st gnd rppd w=16u l=0.5u b=0
xmt1 st en gnd gnd sg13_lv_nmos w=100u l=0.13u ng=40 as=29p ad=29p ps=223u pd=223u
xmt2 st en gnd gnd sg13_lv_nmos w=100u l=0.13u ng=40 as=29p ad=29p ps=223u pd=223u
xmt3 st en gnd gnd sg13_lv_nmos w=100u l=0.13u ng=40 as=29p ad=29p ps=223u pd=223u

* base bias for the coil centre tap: 12/13 of vcc from the same unit
xrb1 vcc vbias gnd rppd w=1u l=4u b=0
xrb2 vcc vbias gnd rppd w=1u l=4u b=0
xrd1 vbias d1 gnd rppd w=1u l=4u b=0
xrd2 d1 d2 gnd rppd w=1u l=4u b=0
xrd3 d2 d3 gnd rppd w=1u l=4u b=0
xrd4 d3 d4 gnd rppd w=1u l=4u b=0
xrd5 d4 d5 gnd rppd w=1u l=4u b=0
xrd6 d5 gnd gnd rppd w=1u l=4u b=0
xcb1 vbias gnd cap_cmim w=30u l=30u
xcb2 vbias gnd cap_cmim w=30u l=30u

.ends vco_tail
