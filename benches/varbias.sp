* varbias: gate bias of the varactor, C-V centre of a split pair, supply shift, noise and settling

* the sections come from the varactor cell file, which holds no cell of that name
.include "$ROOT/cells/varactor.spice"

xbias vdd 0 vgh vgl vpark var_bias
xhigh bp bn tune vgh 0 varactor_section wv=15.5u nf=15 side=11.3u
xlow bp bn tune vgl 0 varactor_section wv=15.5u nf=15 side=11.3u

* tank nodes at the emitter level, driven differentially
vbp bp 0 dc 0.5 ac 0.5
vbn bn 0 dc 0.5 ac 0.5 180

* loop filter output through 1 kohm; vstep adds the 0.35 V step of the settling transient
vtune vts 0 dc 0.75
vstep vt vts dc 0 pwl(0 0 1n 0 1.05n 0.35)
rtune vt tune 1k

vsup vdd 0 dc {vdd} ac 0

.control
set num_threads=1

* figures live in the const plot, so that they outlast every analysis plot
setplot const
let vnom = 0
let vgh_v = 0
let vgl_v = 0
let gate_vmax_v = 0
let bias_noise_nv = 0
let cv_ratio = 0
let dvgh_dvcc = 0
let dvgl_dvcc = 0
let bias_loop_pm_deg = 0
let bias_settle_ns = 0
let finals = vector(2)
let supplies = vector(3)
let centres = vector(3)
let cap = vector(111)

* bias point at vtune 0.75 V
op
let vnom[0] = v(vdd)
let vgh_v[0] = v(vgh)
let vgl_v[0] = v(vgl)

* Worst gate voltage of the varactor with 0.3 V of gate swing. At vtune 0.3 V
* the high half peaks at vgh + 0.3 V against bulk and vgh against the channel,
* and at vtune 1.2 V the low half dips to vgl - 0.3 V.
let gate_vmax_v[0] = v(xhigh.gp) + 0.3
if v(xhigh.gp) gt gate_vmax_v
  let gate_vmax_v[0] = v(xhigh.gp)
end
if 1.5 - v(xlow.gp) gt gate_vmax_v
  let gate_vmax_v[0] = 1.5 - v(xlow.gp)
end
destroy

* supply slope of both levels, as a magnitude, from 25 mV either side of the
* corner's supply
let vs = vnom + 0.025
alter vsup dc=$&vs
op
let dvgh_dvcc[0] = v(vgh)
let dvgl_dvcc[0] = v(vgl)
destroy
let vs = vnom - 0.025
alter vsup dc=$&vs
op
let dvgh_dvcc[0] = abs(dvgh_dvcc - v(vgh))/0.05
let dvgl_dvcc[0] = abs(dvgl_dvcc - v(vgl))/0.05
destroy
let vs = vnom
alter vsup dc=$&vs

* output noise at 10 MHz, the worse of the two outputs
noise v(vgh) vsup lin 1 10meg 10meg
let bias_noise_nv[0] = 1e9*onoise_spectrum
destroy
noise v(vgl) vsup lin 1 10meg 10meg
if 1e9*onoise_spectrum gt bias_noise_nv
  let bias_noise_nv[0] = 1e9*onoise_spectrum
end
destroy

* Phase margin of the two level loops, the worse one. Each loop is broken at the
* cell's vsenseh or vsensel, between the output and the replica. The replica side
* is the high-impedance one, so an injected voltage there reads the loop gain.
alter @v.xbias.vsenseh[acmag]=1
ac dec 20 1k 10g
let loop = -v(vgh)/v(xbias.senseh)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac loop_unity_deg find loop_deg when loop_db=0 fall=1
let bias_loop_pm_deg[0] = 180 + loop_unity_deg
destroy
alter @v.xbias.vsenseh[acmag]=0
alter @v.xbias.vsensel[acmag]=1
ac dec 20 1k 10g
let loop = -v(vgl)/v(xbias.sensel)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac loop_unity_deg find loop_deg when loop_db=0 fall=1
if 180 + loop_unity_deg lt bias_loop_pm_deg
  let bias_loop_pm_deg[0] = 180 + loop_unity_deg
end
destroy
alter @v.xbias.vsensel[acmag]=0

* Settling after a 0.35 V step of vtune at 1 ns: the time until vgh and vgl both
* stay within 2 mV of their operating point at the new vtune. An output still
* outside at 30 ns reads the whole 29 ns.
alter vstep dc=0.35
op
let finals[0] = v(vgh)
let finals[1] = v(vgl)
destroy
alter vstep dc=0
tran 2p 30n 0 5p
let err = abs(v(vgh) - finals[0])
let err_low = abs(v(vgl) - finals[1])
let err = err + (err_low - err)*(err_low gt err)
let settle_end_s = 1n
if vecmax(err) gt 2m
  meas tran settle_end_s when err=2m cross=last from=1n
end
if err[length(err)-1] gt 2m
  let settle_end_s = 30n
end
let bias_settle_ns[0] = 1e9*(settle_end_s - 1n)
destroy

* C-V sweep at the corner's supply, then at the ends of the supply range
let supplies[0] = vnom
let supplies[1] = 1.425
let supplies[2] = 1.575
let k = 0
while k lt 3
  let vs = supplies[k]
  alter vsup dc=$&vs
  let i = 0
  while i lt 111
    let vv = 0.2 + 0.01*i
    alter vtune dc=$&vv
    ac lin 1 26g 26g
    let cap[i] = -imag(i(vbp))/(2*pi*26e9)
    destroy
    let i = i + 1
  end

  * centre: where the capacitance is midway between vtune 0.3 V and 1.2 V
  let cmid = (cap[10] + cap[100])/2
  let centres[k] = -1
  let i = 10
  while i lt 100
    let c0 = cap[i]
    let c1 = cap[i+1]
    if (c0 - cmid)*(c1 - cmid) le 0
      let centres[k] = 0.2 + 0.01*i + 0.01*(cmid - c0)/(c1 - c0)
      break
    end
    let i = i + 1
  end
  if k eq 0
    let cv_ratio[0] = cap[10]/cap[100]
  end
  let k = k + 1
end

echo "vgh_v = $&vgh_v"
echo "vgl_v = $&vgl_v"
echo "gate_vmax_v = $&gate_vmax_v"
echo "bias_noise_nv = $&bias_noise_nv"
echo "dvgh_dvcc = $&dvgh_dvcc"
echo "dvgl_dvcc = $&dvgl_dvcc"
echo "bias_loop_pm_deg = $&bias_loop_pm_deg"
echo "bias_settle_ns = $&bias_settle_ns"
echo "cv_ratio = $&cv_ratio"

* a sweep without a crossing prints no centre
let cv_centre_v = centres[0]
if cv_centre_v gt 0
  echo "cv_centre_v = $&cv_centre_v"
end
if (centres[1] gt 0) and (centres[2] gt 0)
  let centre_supply_shift_mv = 1000*abs(centres[2] - centres[1])
  echo "centre_supply_shift_mv = $&centre_supply_shift_mv"
end
.endc

.end
