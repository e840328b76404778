* Thermometer bank of 15 graded MIM units across the emitters

* One unit: MIM to each emitter and a floating NMOS switch between them. The
* logic drives the gate (on) and, through an rppd divider, the switch nodes
* (off), so the nodes sit at 0 V when on and at vddd/2 when off. Half of vddd
* still reverse-biases the junctions through the swing, and keeps the off switch
* inside the lv oxide limit with its gate at 0 V and 0.4 V of swing on its nodes.
.subckt bank_unit ep en on off gnd side=6u wsw=29u nf=13
xcp ep a cap_cmim w={side} l={side}
xcn en b cap_cmim w={side} l={side}

* switch: 0.53 um per fF of MIM, on/off ratio near 4, Q near 10 at 26 GHz. An
* odd finger count gives a and b one end diffusion each, so both sides of the
* tank see the same junction; with an even count b had 5 to 10 % more.
xsw a on b gnd sg13_lv_nmos w={wsw} l=0.13u ng={nf} as={wsw*0.29u} ad={wsw*0.29u} ps={2*wsw+2*nf*0.29u} pd={2*wsw+2*nf*0.29u}

xra a off gnd rppd w=0.5u l=20u b=0
xrag a gnd gnd rppd w=0.5u l=20u b=0
xrb b off gnd rppd w=0.5u l=20u b=0
xrbg b gnd gnd rppd w=0.5u l=20u b=0
.ends bank_unit

.subckt cap_bank ep en bank_on0 bank_on1 bank_on2 bank_on3 bank_on4 bank_on5 bank_on6 bank_on7
+ bank_on8 bank_on9 bank_on10 bank_on11 bank_on12 bank_on13 bank_on14
+ bank_off0 bank_off1 bank_off2 bank_off3 bank_off4 bank_off5 bank_off6 bank_off7
+ bank_off8 bank_off9 bank_off10 bank_off11 bank_off12 bank_off13 bank_off14 gnd

* Unit i takes the tank from the centre of band i to band i + 1, about 0.39 GHz
* lower. The step per farad of emitter capacitance falls from band 0 to band 15,
* so the units grow from 59 to 171 fF a side. Where a tail segment turns on as
* well (units 3, 7, 10 and 13), the larger swing and diffusion capacitance of
* the core add to the step, 40 to 70 MHz at tt and up to 190 MHz at highf_cold,
* more for the larger segments; those units are cut to 43 to 59 % of the
* grading. Unit 14 is cut to 85 %, because band 15 holds its lower half against
* that step too.
xu0 ep en bank_on0 bank_off0 gnd bank_unit side=6.25u wsw=31.3u nf=13
xu1 ep en bank_on1 bank_off1 gnd bank_unit side=6.44u wsw=33.2u nf=13
xu2 ep en bank_on2 bank_off2 gnd bank_unit side=6.73u wsw=36.2u nf=15
xu3 ep en bank_on3 bank_off3 gnd bank_unit side=5.47u wsw=23.8u nf=9
xu4 ep en bank_on4 bank_off4 gnd bank_unit side=7.17u wsw=41.0u nf=17
xu5 ep en bank_on5 bank_off5 gnd bank_unit side=7.41u wsw=43.8u nf=17
xu6 ep en bank_on6 bank_off6 gnd bank_unit side=7.65u wsw=46.8u nf=19
xu7 ep en bank_on7 bank_off7 gnd bank_unit side=6.30u wsw=31.7u nf=13
xu8 ep en bank_on8 bank_off8 gnd bank_unit side=8.32u wsw=55.5u nf=21
xu9 ep en bank_on9 bank_off9 gnd bank_unit side=8.63u wsw=59.5u nf=23
xu10 ep en bank_on10 bank_off10 gnd bank_unit side=6.45u wsw=33.2u nf=13
xu11 ep en bank_on11 bank_off11 gnd bank_unit side=9.43u wsw=71.2u nf=27
xu12 ep en bank_on12 bank_off12 gnd bank_unit side=9.85u wsw=77.5u nf=31
xu13 ep en bank_on13 bank_off13 gnd bank_unit side=6.87u wsw=37.8u nf=15
xu14 ep en bank_on14 bank_off14 gnd bank_unit side=10.10u wsw=81.8u nf=33

.ends cap_bank
