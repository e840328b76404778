* Freeze level shift from vddd CMOS to CML levels on vpre
.subckt cmos2cml vpre vddd in outp outn gnd

* local inverter
xmn1 inb in gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1 inb in vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Dividers from vpre give 0.56 vpre when the switch is off and 0.33 vpre when
* it is on. The switch sits at the bottom tap, so it never sees more than 0.9 V.
* frzp sits about 50 mV above frzn, so the buffer stops as late after a rising
* frz as it starts after a falling one.
xra1 vpre outp gnd rppd w=1u l=17u b=0
xrb1 outp sp gnd rppd w=1u l=10u b=0
xrc1 sp gnd gnd rppd w=1u l=15u b=0
xms1 sp inb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xra2 vpre outn gnd rppd w=1u l=20u b=0
xrb2 outn sn gnd rppd w=1u l=10u b=0
xrc2 sn gnd gnd rppd w=1u l=15u b=0
xms2 sn in gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xw1 outp gnd cparasitic c=5f
xw2 outn gnd cparasitic c=5f

.ends cmos2cml
