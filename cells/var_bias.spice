* Varactor gate bias: Vth replicas on a supply-independent sub-bandgap level

* Each output is the source of a large pmos follower (xm2h, xm2l) that takes the
* charge a vtune step couples through the varactor channel, so vgh and vgl settle
* within a fraction of a ns. A slow loop moves the follower's gate until a
* replica of the varactor device, with its gate on the output and its source on
* the level, carries its set current. The output thus sits one replica Vgs above
* the level with no vcc term, and the fast response is the follower's alone.

.subckt var_bias vcc gnd vgh vgl vpark

* PTAT current from a peaking source, about 7 uA at 27 C
* The input pair runs where its drop across the peak resistor is one Vt (I1 near
* 20 uA). xmfeed gives about 60 % of I1 as a copy of the output current and
* xrfeed the rest, which also starts the loop. With xrfeed alone, as before,
* vgh moved 0.07 V/V with vcc at lowf_hot; with this mix no corner exceeds
* about 0.02 V/V.
xrfeed vcc base gnd rppd w=0.5u l=172u b=0
xmfeed base pgate vcc vcc sg13_lv_pmos w=14u l=1u ng=4
xrpeak base collector gnd rppd w=0.5u l=2.5u b=0
xqin collector base gnd gnd npn13G2 Nx=1
xqout pgate collector gnd gnd npn13G2 Nx=1

* pmos mirror, 3x into the level
xmref pgate pgate vcc vcc sg13_lv_pmos w=8u l=1u ng=2
xmlevel level pgate vcc vcc sg13_lv_pmos w=24u l=1u ng=6

* Vbe plus PTAT drop, about 0.85 V. 15.5 um puts every band's C-V centre
* within 0.70 to 0.76 V (tune bench, extracted); 11.5 um had centred the bands
* only while the old bias was pumped by the bench's steps.
xrptat level emitter gnd rppd w=0.5u l=15.5u b=0
xqvbe emitter emitter gnd gnd npn13G2 Nx=1

* Tap for the lower replica, about 0.47 V. Trim: lengthening xrtrim raises vgl
* by about 2.6 mV per um and the small-signal C-V centre by about 0.35 mV per um
* (varbias bench, tt), and leaves the tracking alone.
xrdrop level source gnd rppd w=0.5u l=86u b=0
xrtrim source gnd gnd rppd w=0.5u l=90u b=0

* loop biases
* xmnsink has twelve fingers of the 1 um sinks below, so each sink takes 0.4 uA.
xmsrc nsink pgate vcc vcc sg13_lv_pmos w=4u l=1u ng=1
xmnsink nsink nsink gnd gnd sg13_lv_nmos w=12u l=2u ng=12

* pweak: 7 uA at 0.05 uA per um, deep in weak inversion, so that the replica
* feeds keep their current with 0.17 V across them (ss_cold, vcc 25 mV low).
* An npn sets it because an nmos sink's current would follow vcc on its drain.
xqweak pweak collector gnd gnd npn13G2 Nx=1
xmpweak pweak pweak vcc vcc sg13_lv_pmos w=140u l=1u ng=70

* upper output, about 1.27 V at tt
* vsenseh is a zero-volt probe (the kit's iprobe when drawn), where the varbias
* bench breaks the loop for its phase margin.
vsenseh vgh senseh 0

* pull-up: 200 uA at tt, 130 uA at ss_cold with only 80 mV across it
xmph vgh pgate vcc vcc sg13_lv_pmos w=240u l=1u ng=60

* follower: 1/gm of 180 ohm at tt, near the weak-inversion limit for its current.
* Minimum length keeps its gate and overlap capacitance small next to xcgh.
xm2h gnd g2h vgh vcc sg13_lv_pmos w=1250u l=0.13u ng=125

* Replica at 1.4 uA rather than 1.85 uA: its drain sits 0.13 V below its gate,
* and DIBL adds about 10 mV to its Vgs there, which the lower current takes back.
xm1h ah senseh level gnd sg13_lv_nmos w=1u l=0.25u ng=1
xmbh ah pweak vcc vcc sg13_lv_pmos w=36u l=1u ng=18

* Folded cascode from the replica drain to the follower gate. xmch runs at a 50th
* of xmcdh's current density, which puts ah about 0.13 V below vgh, and it gives
* the loop a DC gain near 40 dB.
xmch g2h vch ah ah sg13_lv_pmos w=100u l=0.5u ng=10
xmcdh vch vch senseh senseh sg13_lv_pmos w=2u l=0.5u ng=1
xmcsh vch nsink gnd gnd sg13_lv_nmos w=1u l=2u ng=1
xmsh g2h nsink gnd gnd sg13_lv_nmos w=1u l=2u ng=1

* 5 pF: the loop's dominant pole (unity gain near 1 MHz) and a still gate for the
* follower while a step settles
xcgh g2h gnd cap_cmim w=58u l=58u

* lower output, about 0.87 V at tt
vsensel vgl sensel 0

* pull-up: 140 uA at tt, which is plenty with 0.5 V across it
xmpl vgl pgate vcc vcc sg13_lv_pmos w=160u l=1u ng=40

* follower, as above
xm2l gnd g2l vgl vcc sg13_lv_pmos w=1250u l=0.13u ng=125

* replica at 1.7 uA on the tap, for the same reason as above
xm1l al sensel source gnd sg13_lv_nmos w=1u l=0.25u ng=1
xmbl al pweak vcc vcc sg13_lv_pmos w=40u l=1u ng=20

* cascode and follower gate, as above
xmcl g2l vcl al al sg13_lv_pmos w=100u l=0.5u ng=10
xmcdl vcl vcl sensel sensel sg13_lv_pmos w=2u l=0.5u ng=1
xmcsl vcl nsink gnd gnd sg13_lv_nmos w=1u l=2u ng=1
xmsl g2l nsink gnd gnd sg13_lv_nmos w=1u l=2u ng=1
xcgl g2l gnd cap_cmim w=58u l=58u

* Park level of the trim sections, vcc/2. The resistors are twice their former
* length, which frees 0.34 mA (0.4 mA at ff_hot) for the pull-ups within the
* 1 mA budget.
xrt vcc vpark gnd rppd w=1u l=8u b=0
xrb vpark gnd gnd rppd w=1u l=8u b=0
xcpark vpark gnd cap_cmim w=20u l=20u

.ends var_bias
