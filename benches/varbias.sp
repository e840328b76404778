* varbias: gate bias of the varactor, C-V centre of a split pair, supply shift and noise

* the sections come from the varactor cell file, which holds no cell of that name
.include "$ROOT/cells/varactor.spice"

xbias vdd 0 vgh vgl vpark var_bias
xhigh bp bn tune vgh 0 varactor_section wv=15.5u nf=15 side=11.3u
xlow bp bn tune vgl 0 varactor_section wv=15.5u nf=15 side=11.3u

* tank nodes at the emitter level, driven differentially
vbp bp 0 dc 0.5 ac 0.5
vbn bn 0 dc 0.5 ac 0.5 180

* loop filter output through 1 kohm
vtune vt 0 dc 0.75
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

* output noise at 10 MHz, the worse of the two outputs
noise v(vgh) vsup lin 1 10meg 10meg
let bias_noise_nv[0] = 1e9*onoise_spectrum
destroy
noise v(vgl) vsup lin 1 10meg 10meg
if 1e9*onoise_spectrum gt bias_noise_nv
  let bias_noise_nv[0] = 1e9*onoise_spectrum
end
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
