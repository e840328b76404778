* fit_blocks: bank and varactor with its gate bias, each driven across the emitters by ideal sources
* The parameters are the starting state only: the model fit alters the code sources, vtn and the
* drive between its runs.

.param band=0 parked={(band<4)+(band<8)+(band<11)+(band<14)}
.param vt=0.75 amp=0.6 freq=26e9 vcm=0.6 dm=1 cm=0

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtn tunesrc 0 {vt}
rtn tunesrc vtune 100

* bank and park codes in both polarities, through the logic's 200 ohm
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

* One source an emitter and a pair a block: a sine of amp/2 against the other side in
* transient, and unit AC either differential (dm) or common (cm).
vvp vep 0 dc {vcm} ac {dm/2+cm} sin({vcm} {amp/2} {freq})
vvn ven 0 dc {vcm} ac {-dm/2+cm} sin({vcm} {-amp/2} {freq})
vbp bep 0 dc {vcm} ac {dm/2+cm} sin({vcm} {amp/2} {freq})
vbn ben 0 dc {vcm} ac {-dm/2+cm} sin({vcm} {-amp/2} {freq})

xvarbias vcc 0 vgh vgl vpark var_bias
xvar vep ven vtune vgh vgl vpark park0 park1 park2 park3 parkb0 parkb1 parkb2 parkb3 vddd 0 varactor
xbank bep ben on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14
+ off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 off12 off13 off14 0 cap_bank
