* Inversion-mode MOS varactor with four parkable trim sections

* One section: an sg13_lv pair whose gates are AC-coupled to the tank through
* MIM caps, so the span follows the MIM corner like the bank step does.
.subckt varactor_section bp bn tune vg gnd wv=4u nf=4 side=5.7u
xcp bp gp cap_cmim w={side} l={side}
xcn bn gn cap_cmim w={side} l={side}
xmp tune gp tune gnd sg13_lv_nmos w={wv} l=0.25u ng={nf} as={wv*0.29u} ad={wv*0.29u} ps={2*wv+2*nf*0.29u} pd={2*wv+2*nf*0.29u}
xmn tune gn tune gnd sg13_lv_nmos w={wv} l=0.25u ng={nf} as={wv*0.29u} ad={wv*0.29u} ps={2*wv+2*nf*0.29u} pd={2*wv+2*nf*0.29u}

* gate bias, 40 kohm each so the bias path keeps Q above 40
xrp gp vg gnd rppd w=0.5u l=80u b=0
xrn gn vg gnd rppd w=0.5u l=80u b=0
.ends varactor_section

* Transmission gate from vtune or from the park level onto a section
.subckt varactor_park tune vtune vmid park vddd gnd
xinvp parkb park vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinvn parkb park gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xan tune parkb vtune gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xap tune park vtune vddd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpn tune park vmid gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpp tune parkb vmid vddd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends varactor_park

.subckt varactor bp bn vtune park0 park1 park2 park3 vcc vddd gnd

* park level vmid, near vcc/2, from 1 kohm rppd units
xrt1 vcc t1 gnd rppd w=1u l=4u b=0
xrt2 t1 vmid gnd rppd w=1u l=4u b=0
xrb1 vmid b1 gnd rppd w=1u l=4u b=0
xrb2 b1 gnd gnd rppd w=1u l=4u b=0
xcmid vmid gnd cap_cmim w=20u l=20u

* Vth-tracking gate bias: a diode replica sits on vmid like the varactor
* channel at mid-tune, and the divider below it gives the two gate biases,
* the full replica Vgs (vgr) and half of it (g4), around a centre near vmid
xrr1 vcc vgr gnd rppd w=1u l=4u b=0
xrep vgr vgr vmid gnd sg13_lv_nmos w=2u l=0.25u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrg1 vgr g1 gnd rppd w=1u l=4u b=0
xrg2 g1 vg gnd rppd w=1u l=4u b=0
xrg3 vg g3 gnd rppd w=1u l=4u b=0
xrg4 g3 g4 gnd rppd w=1u l=4u b=0
xrg5 g4 g5 gnd rppd w=1u l=4u b=0
xrg6 g5 g6 gnd rppd w=1u l=4u b=0
xrg7 g6 g7 gnd rppd w=1u l=4u b=0
xrg8 g7 vmid gnd rppd w=1u l=4u b=0
xcvgh vgr gnd cap_cmim w=20u l=20u
xcvgl g4 gnd cap_cmim w=20u l=20u

* Halves of the varactor sit on the two gate biases, a quarter of the replica
* Vgs above and below the three-quarter tap, which spreads the C-V over the tuning window and keeps KVCO
* from peaking at mid-tune.

* main section, always on vtune: span of the highest bands
xmainh bp bn vtune vgr gnd varactor_section wv=15.5u nf=15 side=11.3u
xmainl bp bn vtune g4 gnd varactor_section wv=15.5u nf=15 side=11.3u

* trim sections, parked in the upper bands so KVCO does not grow as f^3
xtrim0 bp bn tune0 vgr gnd varactor_section wv=8.4u nf=7 side=8.3u
xtrim1 bp bn tune1 g4 gnd varactor_section wv=8.4u nf=7 side=8.3u
xtrim2 bp bn tune2 vgr gnd varactor_section wv=8.4u nf=7 side=8.3u
xtrim3 bp bn tune3 g4 gnd varactor_section wv=8.4u nf=7 side=8.3u
xpark0 tune0 vtune vmid park0 vddd gnd varactor_park
xpark1 tune1 vtune vmid park1 vddd gnd varactor_park
xpark2 tune2 vtune vmid park2 vddd gnd varactor_park
xpark3 tune3 vtune vmid park3 vddd gnd varactor_park

* estimated wire loads
xwbp bp gnd cparasitic c=4f
xwbn bn gnd cparasitic c=4f

.ends varactor
