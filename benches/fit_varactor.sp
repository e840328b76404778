* fit_varactor: the varactor with its gate bias, driven across the emitters by ideal sources
* The parameters are the starting state only: the model fit alters the park sources, vtn and
* the drive between its runs.

.param parked=0 vt=0.75 amp=0.6 freq=26e9 vcm=0.6 dm=1 cm=0

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtn tunesrc 0 {vt}
rtn tunesrc vtune 100

* park codes in both polarities, through the logic's 200 ohm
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

* one source an emitter, a sine of amp/2 against the other side
vvp vep 0 dc {vcm} ac {dm/2+cm} sin({vcm} {amp/2} {freq})
vvn ven 0 dc {vcm} ac {-dm/2+cm} sin({vcm} {-amp/2} {freq})

xvarbias vcc 0 vgh vgl vpark var_bias
xvar vep ven vtune vgh vgl vpark park0 park1 park2 park3 parkb0 parkb1 parkb2 parkb3 vddd 0 varactor
