* fit_core: the VCO with its loads as in vco_fixture.sp, an ideal load across the emitters in place of bank and varactor
* The parameters are the starting state only: the model fit alters the park sources (which set
* the tail), cx and rx (differential load) and cgp and cgn (the common-mode part of bank and
* varactor, each emitter to ground) between its runs.

.param band=0 cx=600f gx=5m cg=500f
.param parked={(band<4)+(band<8)+(band<11)+(band<14)}

* supplies and codes, stiff; no bank line reaches this circuit
vcore vcore 0 {vdd}
vcc vcc 0 {vdd}
vpre vpre 0 {vpre}
vddd vddd 0 {vddd}
ven en 0 {vddd}
vfrz frz 0 0
vp0 park0 0 {vddd*(parked>0)}
vq0 parkb0 0 {vddd*(parked<=0)}
vp1 park1 0 {vddd*(parked>1)}
vq1 parkb1 0 {vddd*(parked<=1)}
vp2 park2 0 {vddd*(parked>2)}
vq2 parkb2 0 {vddd*(parked<=2)}
vp3 park3 0 {vddd*(parked>3)}
vq3 parkb3 0 {vddd*(parked<=3)}

* emitter load. The differential part of cg is taken off cx by the fit, so that the
* differential load is cx + cg/2 as measured on the blocks.
cx emp emn {cx}
rx emp emn {1/gx}
cgp emp 0 {cg}
cgn emn 0 {cg}

* core and tail
xcoil bp bn vbias coil_tank lhalf=36.8p
xcore vcore bp bn emp emn 0 vco_core
xemit emp emn tail coil_emit
xtail vcc en tail vbias park0 park1 park2 park3 parkb0 parkb1 parkb2 parkb3 0 vco_tail

* buffer into 50 ohm per side
xbuffer vcc bp bn outp outn 0 out_buffer
rlp outp 0 50
rln outn 0 50

* prescaler input and its first stage
xprebias vpre 0 nbias pre_bias
xfreeze vpre vddd frz frzp frzn 0 cmos2cml
xpreinput vpre bp bn frzp frzn ck0p ck0n 0 nbias pre_input
xdiv1 vpre ck0p ck0n q1p q1n nbias 0 cml_div2 ntail=5 nfollow=2 lload=0.65u

* start kick, as in the tune bench
itk bn bp dc 0 pulse(0 6m 20p 10p 10p 20p)
