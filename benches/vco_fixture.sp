* VCO with its loads: buffer into 50 ohm, prescaler input and first stage
* Shared by the tune, startup, pnoise and match benches. The deck sets band,
* vt and enable (0 or 1) and, for start-up, the enable edge.

.param vdd=1.5 vpre=2.5 vddd=1.2
.param parked={(band<2)+(band<7)+(band<11)+(band<14)}

* supplies; the core has its own source so that the tail current can be read
vcore vcore 0 {vdd}
vcc vcc 0 {vdd}
vpre vpre 0 {vpre}
vddd vddd 0 {vddd}

* enable and tuning through their source impedances
ven ensrc 0 pwl(0 {vddd*enable} {ten} {vddd*enable} {ten+50p} {vddd})
ren ensrc en 200
vtn tunesrc 0 {vt}
rtn tunesrc vtune 1k

* bank and park codes, as the logic would hold them
vb0 s0 0 {vddd*(band>0)}
vb1 s1 0 {vddd*(band>1)}
vb2 s2 0 {vddd*(band>2)}
vb3 s3 0 {vddd*(band>3)}
vb4 s4 0 {vddd*(band>4)}
vb5 s5 0 {vddd*(band>5)}
vb6 s6 0 {vddd*(band>6)}
vb7 s7 0 {vddd*(band>7)}
vb8 s8 0 {vddd*(band>8)}
vb9 s9 0 {vddd*(band>9)}
vb10 s10 0 {vddd*(band>10)}
vb11 s11 0 {vddd*(band>11)}
vb12 s12 0 {vddd*(band>12)}
vb13 s13 0 {vddd*(band>13)}
vb14 s14 0 {vddd*(band>14)}
rb0 s0 on0 200
rb1 s1 on1 200
rb2 s2 on2 200
rb3 s3 on3 200
rb4 s4 on4 200
rb5 s5 on5 200
rb6 s6 on6 200
rb7 s7 on7 200
rb8 s8 on8 200
rb9 s9 on9 200
rb10 s10 on10 200
rb11 s11 on11 200
rb12 s12 on12 200
rb13 s13 on13 200
rb14 s14 on14 200
vp0 t0 0 {vddd*(parked>0)}
vp1 t1 0 {vddd*(parked>1)}
vp2 t2 0 {vddd*(parked>2)}
vp3 t3 0 {vddd*(parked>3)}
rp0 t0 park0 200
rp1 t1 park1 200
rp2 t2 park2 200
rp3 t3 park3 200
vfrz frzsrc 0 0
rfrz frzsrc frz 200

* VCO
xcoil bp bn vbias coil_tank lhalf=41.5p
xcore vcore bp bn emp emn 0 vco_core
xemit emp emn tail coil_emit
xtail vcc en tail vbias 0 vco_tail
xvar bp bn vtune park0 park1 park2 park3 vcc vddd 0 varactor
xbank bp bn on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 vddd 0 cap_bank

* buffer into 50 ohm per side
xbuffer vcc bp bn outp outn 0 out_buffer
rlp outp 0 50
rln outn 0 50

* prescaler input and its first stage as the other tank load
xprebias vpre 0 nbias pre_bias
xfreeze vpre vddd frz frzp frzn 0 cmos2cml
xpreinput vpre bp bn frzp frzn ck0p ck0n 0 nbias pre_input
xdiv1 vpre ck0p ck0n q1p q1n nbias 0 cml_div2 ntail=5 nfollow=2 lload=0.65u

