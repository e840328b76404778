* Common-collector Colpitts pair of the VCO

.subckt vco_core vcc bp bn ep en gnd

* pair: Nx=8 at 11 mA, 1.4 mA per Nx, below the 2.3 mA per Nx of peak fT so that rb
* and Cpi stay low; the negative conductance is set by C_T and the emitter caps
xq1 vcc bp ep gnd npn13G2 Nx=8
xq2 vcc bn en gnd npn13G2 Nx=8

* C_T base to emitter, 294 fF: widens tuning and sets the feedback ratio
xct1 bp ep cap_cmim w=18u l=18u
xct2 bn en cap_cmim w=18u l=18u

* emitter caps, 600 fF: emitter stays capacitive above the L_E resonance (9 GHz)
xce1 ep gnd cap_cmim w=24u l=24u
xce2 en gnd cap_cmim w=24u l=24u

* estimated wire loads
xwbp bp gnd cparasitic c=6f
xwbn bn gnd cparasitic c=6f
xwep ep gnd cparasitic c=4f
xwen en gnd cparasitic c=4f

.ends vco_core
