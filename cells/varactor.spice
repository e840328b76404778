* Inversion-mode MOS varactor across the emitters, with four parkable trim sections

* One section: an sg13_lv pair whose gates are AC-coupled to the emitters through
* MIM caps, so the span follows the MIM corner like the bank step does. Each MIM
* is about half the gate's largest capacitance, so the gate sees at most 0.56 of
* the emitter swing; that leaves room under the lv oxide limit for the 0.45 V
* spread of the two gate biases which keeps the tuning curve linear.
.subckt varactor_section ep en tune vg gnd wv=31u nf=30 side=8.25u
xcp ep gp cap_cmim w={side} l={side}
xcn en gn cap_cmim w={side} l={side}
xmp tune gp tune gnd sg13_lv_nmos w={wv} l=0.25u ng={nf} as={wv*0.29u} ad={wv*0.29u} ps={2*wv+2*nf*0.29u} pd={2*wv+2*nf*0.29u}
xmn tune gn tune gnd sg13_lv_nmos w={wv} l=0.25u ng={nf} as={wv*0.29u} ad={wv*0.29u} ps={2*wv+2*nf*0.29u} pd={2*wv+2*nf*0.29u}

* gate bias, 1 kohm each: the gate settles in about 0.6 ns after a vtune step or
* start-up, and add 1.6 % to the tank's loss at band 15 (core bench, tt)
xrp gp vg gnd rppd w=0.5u l=2u b=0
xrn gn vg gnd rppd w=0.5u l=2u b=0
.ends varactor_section

* Transmission gate from vtune or from the park level onto a section; the
* logic gives both polarities of the park bit. At ss_cold, with vddd at 1.08 V
* and the section near mid-rail, the nmos is nearly off and the pmos carries
* the section's charge alone, so both are three times the size that served at
* tt: 4 and 8 um left a trim's tune node (about 1 pF) settling with 2.3 ns, and
* band 14 read 70 MHz low at the end of its 0.75 V hold.
.subckt varactor_park tune vtune vpark park parkb vddd gnd
xan tune parkb vtune gnd sg13_lv_nmos w=12u l=0.13u ng=3 as=3.48p ad=3.48p ps=25.74u pd=25.74u
xap tune park vtune vddd sg13_lv_pmos w=24u l=0.13u ng=6 as=6.96p ad=6.96p ps=49.74u pd=49.74u
xpn tune park vpark gnd sg13_lv_nmos w=12u l=0.13u ng=3 as=3.48p ad=3.48p ps=25.74u pd=25.74u
xpp tune parkb vpark vddd sg13_lv_pmos w=24u l=0.13u ng=6 as=6.96p ad=6.96p ps=49.74u pd=49.74u
.ends varactor_park

* A unit is one section on vgh and one on vgl, of wv=62u, nf=60, side=8.25u; the
* park levels were chosen so that every band's span stays within 11 % of 0.85 GHz.
.subckt varactor ep en vtune vgh vgl vpark park0 park1 park2 park3 parkb0 parkb1 parkb2 parkb3 vddd gnd

* main, 2.0 units, always on vtune: the span of bands 0 to 3
xmainh ep en vtune vgh gnd varactor_section wv=124u nf=120 side=11.7u
xmainl ep en vtune vgl gnd varactor_section wv=124u nf=120 side=11.7u

* trims: 1.0 and 1.0 units (parked down to band 13 and 10), 0.7 (band 7), 0.6 (band 3)
xtrim0h ep en tune0 vgh gnd varactor_section wv=62u nf=60 side=8.25u
xtrim0l ep en tune0 vgl gnd varactor_section wv=62u nf=60 side=8.25u
xtrim1h ep en tune1 vgh gnd varactor_section wv=62u nf=60 side=8.25u
xtrim1l ep en tune1 vgl gnd varactor_section wv=62u nf=60 side=8.25u
xtrim2h ep en tune2 vgh gnd varactor_section wv=43.4u nf=42 side=6.9u
xtrim2l ep en tune2 vgl gnd varactor_section wv=43.4u nf=42 side=6.9u
xtrim3h ep en tune3 vgh gnd varactor_section wv=37.2u nf=36 side=6.4u
xtrim3l ep en tune3 vgl gnd varactor_section wv=37.2u nf=36 side=6.4u
xpark0 tune0 vtune vpark park0 parkb0 vddd gnd varactor_park
xpark1 tune1 vtune vpark park1 parkb1 vddd gnd varactor_park
xpark2 tune2 vtune vpark park2 parkb2 vddd gnd varactor_park
xpark3 tune3 vtune vpark park3 parkb3 vddd gnd varactor_park

.ends varactor
