* AC-coupled CML input buffer with freeze steering
.subckt pre_input vpre inp inn frzp frzn outp outn gnd nbias

* Coupling caps and the cap across the bases divide the tank swing by about
* four, so the pair switches cleanly and frzp can outvote it while frozen.
xc1 inp bp cap_cmim w=2.2u l=2.2u
xc2 inn bn cap_cmim w=2.2u l=2.2u
xc3 bp bn cap_cmim w=2.2u l=2.2u

* The bases are biased from frzn, so they drop to its low level while frozen
* and the steering transistor on frzp takes the whole tail.
xrb1 frzn bp gnd rppd w=1u l=6u b=0       ; 1.6 k, settles in about 50 ps
xrb2 frzn bn gnd rppd w=1u l=6u b=0

* input pair and freeze steering, 2 mA tail
xq1 outn bp e gnd npn13G2 Nx=1       ; 2 mA, near peak fT
xq2 outp bn e gnd npn13G2 Nx=1
xq3 outp frzp e gnd npn13G2 Nx=1
xqt e nbias gnd gnd npn13G2 Nx=8      ; 2 mA

* Keep-alive at 0.48 vpre, between the running bases and the frozen frzp. At a
* release frzp falls faster than the bases rise, and without it the emitters
* dropped until the tail saturated, top rose and the input pair saw Vce above
* 1.6 V. It conducts only in that gap, into top, so the loads see no step.
xqk top vk e gnd npn13G2 Nx=1
xrk1 vpre vk gnd rppd w=0.5u l=26u b=0
xrk2 vk gnd gnd rppd w=0.5u l=24u b=0
xck vk gnd cap_cmim w=10u l=10u

* 150 ohm loads, common resistor drops the outputs to the clock level
xrc vpre top gnd rppd w=1u l=1.4u b=0     ; 0.87 V drop
xrl1 top outp gnd rppd w=2u l=0.9u b=0
xrl2 top outn gnd rppd w=2u l=0.9u b=0

* wire loads
xw1 outp gnd cparasitic c=5f
xw2 outn gnd cparasitic c=5f
xw3 bp gnd cparasitic c=1f
xw4 bn gnd cparasitic c=1f

.ends pre_input
