* AC-coupled emitter-follower output buffer, 50 ohm per side

* The follower bases sit near vcc, the highest level available, so the sinks keep
* over 0.3 V at the trough of the swing at ss_cold; the sinks are mirrored from a
* peaking current source, which does not follow vcc.

.subckt out_buffer vcc inp inn outp outn gnd

* input coupling, 24 fF: in series with the follower's input the tank sees
* under 10 fF
xcip inp bp cap_cmim w=4u l=4u
xcin inn bn cap_cmim w=4u l=4u

* base feed from vcc, about 1.1 kohm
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
