* Varactor gate bias: Vth replicas on a supply-independent sub-bandgap level

.subckt var_bias vcc gnd vgh vgl vpark

* PTAT current from a peaking source, about 7.4 uA at 27 C
* Run the input pair where its drop across the peak resistor is one Vt
* (I1 near 20 uA). The output current is then flat against I1, so the
* vcc term of the feed resistor cancels to first order.
xrfeed vcc base gnd rppd w=0.5u l=69u b=0
xrpeak base collector gnd rppd w=0.5u l=2.5u b=0
xqin collector base gnd gnd npn13G2 Nx=1
xqout pgate collector gnd gnd npn13G2 Nx=1

* pmos mirror, 3x into the level, 1/4 into each replica
xmref pgate pgate vcc vcc sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=17.16u pd=17.16u
xmlevel level pgate vcc vcc sg13_lv_pmos w=24u l=1u ng=6 as=6.96p ad=6.96p ps=51.48u pd=51.48u
xmreph vgh pgate vcc vcc sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmrepl vgl pgate vcc vcc sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* Vbe plus PTAT drop, about 0.86 V
xrptat level emitter gnd rppd w=0.5u l=11.5u b=0
xqvbe emitter emitter gnd gnd npn13G2 Nx=1

* Tap for the lower replica, about 0.5 V. Trim: lengthening xrtrim raises vgl
* by about 2.6 mV per um and the small-signal C-V centre by about 0.35 mV per um
* (varbias bench, tt), and leaves the tracking alone.
xrdrop level source gnd rppd w=0.5u l=86u b=0
xrtrim source gnd gnd rppd w=0.5u l=85u b=0

* Two diode replicas of the varactor device at 1.85 uA per um, where the Vgs
* follows the C-V transition of the varactor over process and temperature: the
* upper one on the level itself (vgh about 1.27 V at tt), the lower one on the trimmed
* tap. Their step is a share of the level, which is nearly flat in temperature,
* and vgh plus the gate swing stays within the 1.6 V gate-to-bulk limit.
xmreplh vgh vgh level gnd sg13_lv_nmos w=1u l=0.25u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmrepll vgl vgl source gnd sg13_lv_nmos w=1u l=0.25u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* noise filter, 2 pF a side
xcgh vgh gnd cap_cmim w=36.5u l=36.5u
xcgl vgl gnd cap_cmim w=36.5u l=36.5u

* park level of the trim sections, vcc/2
xrt vcc vpark gnd rppd w=1u l=4u b=0
xrb vpark gnd gnd rppd w=1u l=4u b=0
xcpark vpark gnd cap_cmim w=20u l=20u

.ends var_bias
