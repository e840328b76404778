* CML to full-swing CMOS on vddd
.subckt cml2cmos vpre vddd inp inn out gnd wpair=2u wload=2u ltail=12.5u

* 1:1 dividers bring the clock-level inputs down to about 0.78 V for the lv gates
xra1 inp gp gnd rppd w=0.5u l=38u b=0
xrb1 gp gnd gnd rppd w=0.5u l=38u b=0
xra2 inn gn gnd rppd w=0.5u l=38u b=0
xrb2 gn gnd gnd rppd w=0.5u l=38u b=0

* nmos pair, resistor tail
xm1 x gn s gnd sg13_lv_nmos w={wpair} l=0.13u ng=1 as={0.34u*wpair} ad={0.34u*wpair} ps={2*wpair+0.68u} pd={2*wpair+0.68u}
xm2 y gp s gnd sg13_lv_nmos w={wpair} l=0.13u ng=1 as={0.34u*wpair} ad={0.34u*wpair} ps={2*wpair+0.68u} pd={2*wpair+0.68u}
xrt s gnd gnd rppd w=0.5u l={ltail} b=0

* pmos mirror load on vddd
xm3 x x vddd vddd sg13_lv_pmos w={wload} l=0.13u ng=1 as={0.34u*wload} ad={0.34u*wload} ps={2*wload+0.68u} pd={2*wload+0.68u}
xm4 y x vddd vddd sg13_lv_pmos w={wload} l=0.13u ng=1 as={0.34u*wload} ad={0.34u*wload} ps={2*wload+0.68u} pd={2*wload+0.68u}

* output inverter
xm5 out y gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 out y vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends cml2cmos
