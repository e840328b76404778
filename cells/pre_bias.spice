* Prescaler tail bias: npn reference fed from vpre
.subckt pre_bias vpre gnd nbias

* reference current 0.5 mA, 0.25 mA per Nx of every tail
xr1 vpre nbias gnd rppd w=1u l=12u b=0
xq1 nbias nbias gnd gnd npn13G2 Nx=2

xw1 nbias gnd cparasitic c=5f

.ends pre_bias
