* Common-collector Colpitts pair of the VCO

.subckt vco_core vcc bp bn ep en gnd

* pair: four Nx=8 a side at 15 mA, 0.47 mA per Nx, well below the density of peak
* fT for low noise; rb, not gm, is what caps the negative conductance at band 15
xq1a vcc bp ep gnd npn13G2 Nx=8
xq1b vcc bp ep gnd npn13G2 Nx=8
xq1c vcc bp ep gnd npn13G2 Nx=8
xq1d vcc bp ep gnd npn13G2 Nx=8
xq2a vcc bn en gnd npn13G2 Nx=8
xq2b vcc bn en gnd npn13G2 Nx=8
xq2c vcc bn en gnd npn13G2 Nx=8
xq2d vcc bn en gnd npn13G2 Nx=8

* C_T base to emitter, 3.0 pF a side: large against the emitter capacitance, so the
* varactor and bank on the emitters tune the tank with little compression
xct1a bp ep cap_cmim w=31.6u l=31.6u
xct1b bp ep cap_cmim w=31.6u l=31.6u
xct2a bn en cap_cmim w=31.6u l=31.6u
xct2b bn en cap_cmim w=31.6u l=31.6u

.ends vco_core
