* CML divide-by-64 ripple prescaler with freeze and CMOS outputs
.subckt prescaler vpre vddd inp inn frz div64 res0 res1 res2 gnd

xbias vpre gnd nbias pre_bias
xfreeze vpre vddd frz frzp frzn gnd cmos2cml
xinput vpre inp inn frzp frzn ck0p ck0n gnd nbias pre_input

* tail current 1.25, 0.75, 0.5 mA, then 0.25 mA per latch
xdiv1 vpre ck0p ck0n q1p q1n nbias gnd cml_div2 ntail=5 nfollow=2 lload=0.65u
xdiv2 vpre q1p q1n q2p q2n nbias gnd cml_div2 ntail=3 nfollow=1 lload=1.27u
xdiv3 vpre q2p q2n q3p q3n nbias gnd cml_div2 ntail=2 nfollow=1 lload=2.04u
xdiv4 vpre q3p q3n q4p q4n nbias gnd cml_div2 ntail=1 nfollow=1 lload=4.35u
xdiv5 vpre q4p q4n q5p q5n nbias gnd cml_div2 ntail=1 nfollow=1 lload=4.35u
xdiv6 vpre q5p q5n q6p q6n nbias gnd cml_div2 ntail=1 nfollow=1 lload=4.35u

* div64 runs up to 494 MHz, the residue is read only while frozen. div64 is
* also the sixth stage's state, so it serves as the residue's top bit.
xout64 vpre vddd q6p q6n div64 gnd cml2cmos wpair=4u wload=4u ltail=3u
xres0 vpre vddd q3p q3n res0 gnd cml2cmos
xres1 vpre vddd q4p q4n res1 gnd cml2cmos
xres2 vpre vddd q5p q5n res2 gnd cml2cmos

.ends prescaler
