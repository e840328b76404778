* Thermometer bank of 15 graded MIM units with differential switches

* One unit: MIM to each side, floating NMOS switch between them. The switch
* nodes are biased through rppd from the inverted control, so they sit at 0 V
* when on and at vddd when off, which reverse-biases the junctions.
.subckt bank_unit bp bn on vddd gnd side=5.36u wsw=28.70u nf=12
.param finger={wsw/nf}
xcp bp a cap_cmim w={side} l={side}
xcn bn b cap_cmim w={side} l={side}

* switch: about 0.8 um per fF of MIM, on/off ratio near 3, Q near 13 at 26 GHz
xsw a on b gnd sg13_lv_nmos w={wsw} l=0.13u ng={nf} as={wsw*0.29u} ad={wsw*0.29u} ps={2*wsw+2*nf*0.29u} pd={2*wsw+2*nf*0.29u}

* bias from the inverted control
xra a off gnd rppd w=0.5u l=20u b=0
xrb b off gnd rppd w=0.5u l=20u b=0
xmp off on vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmn off on gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends bank_unit

.subckt cap_bank bp bn bank_on0 bank_on1 bank_on2 bank_on3 bank_on4 bank_on5 bank_on6 bank_on7 bank_on8 bank_on9 bank_on10 bank_on11 bank_on12 bank_on13 bank_on14 vddd gnd

* units graded so that every band step is close to 0.44 GHz with a 64 pH half coil;
* the step per farad grows as f^3, so unit i is sized from the tank C of bands i and i+1
xu0 bp bn bank_on0 vddd gnd bank_unit side=4.42u wsw=23.36u nf=10
xu1 bp bn bank_on1 vddd gnd bank_unit side=4.51u wsw=24.44u nf=10
xu2 bp bn bank_on2 vddd gnd bank_unit side=4.62u wsw=25.62u nf=10
xu3 bp bn bank_on3 vddd gnd bank_unit side=4.73u wsw=26.91u nf=12
xu4 bp bn bank_on4 vddd gnd bank_unit side=4.85u wsw=28.20u nf=12
xu5 bp bn bank_on5 vddd gnd bank_unit side=4.97u wsw=29.57u nf=12
xu6 bp bn bank_on6 vddd gnd bank_unit side=5.09u wsw=31.14u nf=12
xu7 bp bn bank_on7 vddd gnd bank_unit side=5.22u wsw=32.72u nf=14
xu8 bp bn bank_on8 vddd gnd bank_unit side=5.36u wsw=34.44u nf=14
xu9 bp bn bank_on9 vddd gnd bank_unit side=5.49u wsw=36.31u nf=16
xu10 bp bn bank_on10 vddd gnd bank_unit side=5.64u wsw=38.21u nf=16
xu11 bp bn bank_on11 vddd gnd bank_unit side=5.80u wsw=40.37u nf=16
xu12 bp bn bank_on12 vddd gnd bank_unit side=5.96u wsw=42.52u nf=18
xu13 bp bn bank_on13 vddd gnd bank_unit side=6.12u wsw=45.03u nf=18
xu14 bp bn bank_on14 vddd gnd bank_unit side=6.31u wsw=47.58u nf=20

* estimated wire loads along the bank
xwbp bp gnd cparasitic c=8f
xwbn bn gnd cparasitic c=8f

.ends cap_bank
