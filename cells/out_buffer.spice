* AC-coupled emitter-follower output buffer, 50 ohm per side

.subckt out_buffer vcc inp inn outp outn gnd

* input coupling, 80 fF: the follower's 20 fF input leaves four fifths of the swing
xcip inp bp cap_cmim w=7.3u l=7.3u
xcin inn bn cap_cmim w=7.3u l=7.3u

* base bias near vcc - 0.15 V; the 6 kohm feed keeps the base-current drop under 0.1 V
xrt vcc vb gnd rppd w=1u l=4u b=0
xrd1 vb d1 gnd rppd w=1u l=4u b=0
xrd2 d1 d2 gnd rppd w=1u l=4u b=0
xrd3 d2 d3 gnd rppd w=1u l=4u b=0
xrd4 d3 d4 gnd rppd w=1u l=4u b=0
xrd5 d4 d5 gnd rppd w=1u l=4u b=0
xrd6 d5 d6 gnd rppd w=1u l=4u b=0
xrd7 d6 d7 gnd rppd w=1u l=4u b=0
xrd8 d7 d8 gnd rppd w=1u l=4u b=0
xrd9 d8 gnd gnd rppd w=1u l=4u b=0
xcvb vb gnd cap_cmim w=20u l=20u
xrbp vb bp gnd rppd w=0.5u l=10u b=0
xrbn vb bn gnd rppd w=0.5u l=10u b=0

* followers: Nx=3 at 8 mA, 2.7 mA per Nx near peak fT for the 50 ohm edge rate
xqfp vcc bp ep gnd npn13G2 Nx=3
xqfn vcc bn en gnd npn13G2 Nx=3

* current sinks mirrored from a 1 mA reference
xrr1 vcc nref gnd rppd w=1u l=4u b=0
xrr2 vcc nref gnd rppd w=1u l=4u b=0
xqref nref nref eref gnd npn13G2 Nx=1
xreref eref gnd gnd rppd w=2u l=0.5u b=0
xcref nref gnd cap_cmim w=10u l=10u
xqsp ep nref esp gnd npn13G2 Nx=8
xqsn en nref esn gnd npn13G2 Nx=8
xresp esp gnd gnd rppd w=16u l=0.5u b=0
xresn esn gnd gnd rppd w=16u l=0.5u b=0

* series output caps, 1 pF: 6 ohm at 26 GHz
xcop ep outp cap_cmim w=26u l=26u
xcon en outn cap_cmim w=26u l=26u

* estimated wire loads to the pads
xwop outp gnd cparasitic c=15f
xwon outn gnd cparasitic c=15f

.ends out_buffer
