* VCO with its loads: buffer into 50 ohm, prescaler input and first stage
* Shared by the core, tune, startup, pnoise and match benches. The deck sets band,
* enable (0 or 1), the enable edge ten, and the tuning steps: vt until tstep, then
* vt1 to vt4: vt1 held for hold, vt2 and vt3 for hold_mid, and vt4 to the end.

.param parked={(band<4)+(band<8)+(band<11)+(band<14)}

* supplies; the core has its own source so that the tail current can be read
vcore vcore 0 {vdd}
vcc vcc 0 {vdd}
vpre vpre 0 {vpre}
vddd vddd 0 {vddd}

* enable and tuning through their source impedances; the tuning driver is stiff,
* as the loop filter's shunt capacitor at this pin would be
ven ensrc 0 pwl(0 {vddd*enable} {ten} {vddd*enable} {ten+50p} {vddd})
ren ensrc en 200
vtn tunesrc 0 pwl(0 {vt} {tstep} {vt} {tstep+50p} {vt1} {tstep+hold} {vt1} {tstep+hold+50p} {vt2}
+ {tstep+hold+hold_mid} {vt2} {tstep+hold+hold_mid+50p} {vt3} {tstep+hold+2*hold_mid} {vt3}
+ {tstep+hold+2*hold_mid+50p} {vt4})
rtn tunesrc vtune 100

* bank and park codes in both polarities, as the logic holds them
vb0 s0 0 {vddd*(band>0)}
rb0 s0 on0 200
vc0 c0 0 {vddd*(band<=0)}
rc0 c0 off0 200
vb1 s1 0 {vddd*(band>1)}
rb1 s1 on1 200
vc1 c1 0 {vddd*(band<=1)}
rc1 c1 off1 200
vb2 s2 0 {vddd*(band>2)}
rb2 s2 on2 200
vc2 c2 0 {vddd*(band<=2)}
rc2 c2 off2 200
vb3 s3 0 {vddd*(band>3)}
rb3 s3 on3 200
vc3 c3 0 {vddd*(band<=3)}
rc3 c3 off3 200
vb4 s4 0 {vddd*(band>4)}
rb4 s4 on4 200
vc4 c4 0 {vddd*(band<=4)}
rc4 c4 off4 200
vb5 s5 0 {vddd*(band>5)}
rb5 s5 on5 200
vc5 c5 0 {vddd*(band<=5)}
rc5 c5 off5 200
vb6 s6 0 {vddd*(band>6)}
rb6 s6 on6 200
vc6 c6 0 {vddd*(band<=6)}
rc6 c6 off6 200
vb7 s7 0 {vddd*(band>7)}
rb7 s7 on7 200
vc7 c7 0 {vddd*(band<=7)}
rc7 c7 off7 200
vb8 s8 0 {vddd*(band>8)}
rb8 s8 on8 200
vc8 c8 0 {vddd*(band<=8)}
rc8 c8 off8 200
vb9 s9 0 {vddd*(band>9)}
rb9 s9 on9 200
vc9 c9 0 {vddd*(band<=9)}
rc9 c9 off9 200
vb10 s10 0 {vddd*(band>10)}
rb10 s10 on10 200
vc10 c10 0 {vddd*(band<=10)}
rc10 c10 off10 200
vb11 s11 0 {vddd*(band>11)}
rb11 s11 on11 200
vc11 c11 0 {vddd*(band<=11)}
rc11 c11 off11 200
vb12 s12 0 {vddd*(band>12)}
rb12 s12 on12 200
vc12 c12 0 {vddd*(band<=12)}
rc12 c12 off12 200
vb13 s13 0 {vddd*(band>13)}
rb13 s13 on13 200
vc13 c13 0 {vddd*(band<=13)}
rc13 c13 off13 200
vb14 s14 0 {vddd*(band>14)}
rb14 s14 on14 200
vc14 c14 0 {vddd*(band<=14)}
rc14 c14 off14 200
vp0 t0 0 {vddd*(parked>0)}
rp0 t0 park0 200
vq0 u0 0 {vddd*(parked<=0)}
rq0 u0 parkb0 200
vp1 t1 0 {vddd*(parked>1)}
rp1 t1 park1 200
vq1 u1 0 {vddd*(parked<=1)}
rq1 u1 parkb1 200
vp2 t2 0 {vddd*(parked>2)}
rp2 t2 park2 200
vq2 u2 0 {vddd*(parked<=2)}
rq2 u2 parkb2 200
vp3 t3 0 {vddd*(parked>3)}
rp3 t3 park3 200
vq3 u3 0 {vddd*(parked<=3)}
rq3 u3 parkb3 200
vfrz frzsrc 0 0
rfrz frzsrc frz 200

* VCO
xcoil bp bn vbias coil_tank lhalf=36.8p
xcore vcore bp bn emp emn 0 vco_core
xemit emp emn tail coil_emit
xtail vcc en tail vbias park0 park1 park2 park3 parkb0 parkb1 parkb2 parkb3 0 vco_tail
xvarbias vcc 0 vgh vgl vpark var_bias
xvar emp emn vtune vgh vgl vpark park0 park1 park2 park3 parkb0 parkb1 parkb2 parkb3 vddd 0 varactor
xbank emp emn on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14
+ off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 off12 off13 off14 0 cap_bank

* buffer into 50 ohm per side
xbuffer vcc bp bn outp outn 0 out_buffer
rlp outp 0 50
rln outn 0 50

* prescaler input and its first stage as the other tank load
xprebias vpre 0 nbias pre_bias
xfreeze vpre vddd frz frzp frzn 0 cmos2cml
xpreinput vpre bp bn frzp frzn ck0p ck0n 0 nbias pre_input
xdiv1 vpre ck0p ck0n q1p q1n nbias 0 cml_div2 ntail=5 nfollow=2 lload=0.65u
