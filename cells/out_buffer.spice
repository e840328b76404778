* AC-coupled output buffer, 50 ohm per side: a common-emitter stage, then emitter followers

* The follower bases sit near vcc, the highest level available, so the sinks keep
* over 0.3 V at the trough of the swing at ss_cold; the sinks are mirrored from a
* peaking current source, which does not follow vcc.

.subckt out_buffer vcc inp inn outp outn gnd

* input coupling, 19 fF: in series with the gain stage's input the tank sees
* 8 to 11 fF
xcip inp gp cap_cmim w=3.5u l=3.5u
xcin inn gn cap_cmim w=3.5u l=3.5u

* gain stage bias: a replica at about 0.65 mA at tt, 4.2 kohm to each base
xrref vcc bias gnd rppd w=1u l=3u b=0
xqref bias bias gnd gnd npn13G2 Nx=1
xrgp bias gp gnd rppd w=0.5u l=8u b=0
xrgn bias gn gnd rppd w=0.5u l=8u b=0

* gain stage, one Nx=1 a side with grounded emitters, 720 ohm loads
xqap colp gp gnd gnd npn13G2 Nx=1
xqan coln gn gnd gnd npn13G2 Nx=1
xrcp vcc colp gnd rppd w=2u l=5u b=0
xrcn vcc coln gnd rppd w=2u l=5u b=0

* interstage coupling, 97 fF. Each collector drives the other side's follower,
* so outp keeps the phase of inp. At the trough of its collector swing the gain
* stage goes into forward Vbc, up to about 0.8 V with the largest tank swings
* (buffer alone, ideal drive), which limits its output there.
xc2p coln bp cap_cmim w=8u l=8u
xc2n colp bn cap_cmim w=8u l=8u

* follower base feed from vcc, about 1.1 kohm
xrbp vcc bp gnd rppd w=1u l=4u b=0
xrbn vcc bn gnd rppd w=1u l=4u b=0

* followers, Nx=3
xqfp vcc bp ep gnd npn13G2 Nx=3
xqfn vcc bn en gnd npn13G2 Nx=3

* sink reference: peaking current source, Iin about 1 mA through rin into qr,
* rp (28 units in parallel, 21 ohm) between qr's base and collector; the
* sinks' bases sit on qr's collector
xrin vcc a gnd rppd w=1u l=2u b=0
xrp a c gnd rppd w=1u l=2u b=0 m=28
xqr c a gnd gnd npn13G2 Nx=2
xcref c gnd cap_cmim w=20u l=20u

* sinks, two Nx=8 a side (Nx above 15 gives the model a negative substrate
* capacitance)
xqspa ep c gnd gnd npn13G2 Nx=8
xqspb ep c gnd gnd npn13G2 Nx=8
xqsna en c gnd gnd npn13G2 Nx=8
xqsnb en c gnd gnd npn13G2 Nx=8

* series output caps, 1 pF
xcop ep outp cap_cmim w=26u l=26u
xcon en outn cap_cmim w=26u l=26u

* estimated wire loads to the pads
xwop outp gnd cparasitic c=15f
xwon outn gnd cparasitic c=15f

.ends out_buffer
