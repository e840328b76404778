* bias: DC network of the VCO (tank coil, core, emitter coils, tail, output buffer
* into 50 ohm), without varactor, bank and prescaler. Operating point, core off,
* tail current noise, enable edge, supply start-up of the tail's loop, the
* buffer's output with bp/bn driven at 26 GHz, and a 1 us ramp of every rail.

.param enable=1 ten=0.3n supramp=0 parked=0 ramp=0 trise=1u
.param rdrv=1e9 adrv=0 vbx=1.3
.csparam ten_s={ten}

* supplies: the core, the tail (vcc) and the buffer each have their own source.
* supramp=1 ramps vcc alone from 0 in 1 ns for the start-up check, and ramp=1
* ramps every rail and logic level from 0 in trise
vcore vcore 0 pwl(0 {vdd*(1-ramp)} {trise} {vdd})
vcc vcc 0 pwl(0 {vdd*(1-supramp)*(1-ramp)} {1n + ramp*(trise-1n)} {vdd})
vbuf vbuf 0 pwl(0 {vdd*(1-ramp)} {trise} {vdd})

* enable through its 200 ohm source, as in vco_fixture.sp. With ramp=1 its
* level follows vddd up from 0, starting 0.35 ns late at the end of the edge
ven ensrc 0 pwl(0 {vddd*enable*(1-ramp)} {ten} {vddd*enable*(1-ramp)} {ten+50p} {vddd*(1-ramp)} {ten+50p+trise} {vddd}) ac 1
ren ensrc en 200

xcoil bp bn vbias coil_tank lhalf=41.5p
xcore vcore bp bn emp emn 0 vco_core
xemit emp emn tailc coil_emit
* the tail current, and a copy of it as a voltage (1 V/A) for .noise
vsense tailc tail 0
hsense ns 0 vsense 1
* park bits as the logic sets them: none parked is band 15, the largest current
vp0 park0 0 pwl(0 {vddd*(parked>0)*(1-ramp)} {trise} {vddd*(parked>0)})
vp1 park1 0 pwl(0 {vddd*(parked>1)*(1-ramp)} {trise} {vddd*(parked>1)})
vp2 park2 0 pwl(0 {vddd*(parked>2)*(1-ramp)} {trise} {vddd*(parked>2)})
vp3 park3 0 pwl(0 {vddd*(parked>3)*(1-ramp)} {trise} {vddd*(parked>3)})
vq0 parkb0 0 pwl(0 {vddd*(parked<=0)*(1-ramp)} {trise} {vddd*(parked<=0)})
vq1 parkb1 0 pwl(0 {vddd*(parked<=1)*(1-ramp)} {trise} {vddd*(parked<=1)})
vq2 parkb2 0 pwl(0 {vddd*(parked<=2)*(1-ramp)} {trise} {vddd*(parked<=2)})
vq3 parkb3 0 pwl(0 {vddd*(parked<=3)*(1-ramp)} {trise} {vddd*(parked<=3)})
xtail vcc en tail vbias park0 park1 park2 park3 parkb0 parkb1 parkb2 parkb3 0 vco_tail

xbuffer vbuf bp bn outp outn 0 out_buffer
rlp outp 0 50
rln outn 0 50

* drive for the output-power run, open (1 Gohm) otherwise; the amplitude ramps
* up over 0.3 ns
bdp dp 0 v={vbx + adrv*min(time/0.3n,1)*sin(2*pi*26e9*time)}
bdn dn 0 v={vbx - adrv*min(time/0.3n,1)*sin(2*pi*26e9*time)}
rdp dp bp {rdrv}
rdn dn bn {rdrv}

.control
set num_threads=1
option method=gear reltol=1e-4

* ---- operating point, enabled
op
let core_current_ma = -i(vcore)*1e3
let tail_headroom_v = v(tail)
let tail_degeneration_v = v(xtail.et)
let tail_vce_v = v(tail) - v(xtail.et)
let vbias_v = v(vbias)
let pair_vcb_v = v(vcore) - v(vbias)
let buffer_current_ma = -i(vbuf)*1e3
let buffer_sink_vce_v = min(v(xbuffer.ep), v(xbuffer.en))
let follower_vce_v = v(vbuf) - min(v(xbuffer.ep), v(xbuffer.en))
let tail_supply_ma = -i(vcc)*1e3
if (core_current_ma gt 0) and (buffer_current_ma gt 0)
  echo "core_current_ma = $&core_current_ma"
  echo "tail_headroom_v = $&tail_headroom_v"
  echo "tail_degeneration_v = $&tail_degeneration_v"
  echo "tail_vce_v = $&tail_vce_v"
  echo "vbias_v = $&vbias_v"
  echo "pair_vcb_v = $&pair_vcb_v"
  echo "tail_supply_ma = $&tail_supply_ma"
  echo "buffer_current_ma = $&buffer_current_ma"
  echo "buffer_sink_vce_v = $&buffer_sink_vce_v"
  echo "follower_vce_v = $&follower_vce_v"
else
  echo "bias: operating point not valid"
end
set vbias_op = "$&vbias_v"
let g1_op = v(xtail.g1)
set g1_op = "$&g1_op"
let itail_op = i(vsense)
set itail_op = "$&itail_op"
set core_op = "$&core_current_ma"

* ---- tail current noise; flicker corner as in waltz/pnoise_post.py: white
* floor = median density over 100 MHz to 1 GHz, corner = first frequency where
* the density falls below sqrt(2) times the floor (log-log interpolation)
noise v(ns) ven dec 10 1e3 1e9
setplot noise1
let f = frequency
let s = onoise_spectrum
let n = length(f)
let nb = 0
let k = 0
while k lt n
  if (f[k] ge 0.99e8) and (f[k] le 1.01e9)
    let nb = nb + 1
  end
  let k = k + 1
end
let floor = -1
let j = 0
while j lt n
  if (f[j] ge 0.99e8) and (f[j] le 1.01e9)
    let below = 0
    let k = 0
    while k lt n
      if (f[k] ge 0.99e8) and (f[k] le 1.01e9) and (s[k] lt s[j])
        let below = below + 1
      end
      let k = k + 1
    end
    if below eq floor(nb/2)
      let floor = s[j]
    end
  end
  let j = j + 1
end
let corner = -1
if floor gt 0
  let th = sqrt(2)*floor
  let first = -1
  let k = 0
  while k lt n
    if (first lt 0) and (s[k] lt th)
      let first = k
    end
    let k = k + 1
  end
  if first eq 0
    let corner = 0
  end
  if first gt 0
    let a = first - 1
    let lf = ln(f[a]) + (ln(th) - ln(s[a]))*(ln(f[first]) - ln(f[a]))/(ln(s[first]) - ln(s[a]))
    let corner = exp(lf)
  end
end
if corner ge 0
  let tail_flicker_corner_mhz = corner/1e6
  let tail_noise_floor_pa = floor*1e12
  echo "tail_flicker_corner_mhz = $&tail_flicker_corner_mhz"
  echo "tail_noise_floor_pa = $&tail_noise_floor_pa"
  let i1 = 0
  let k = 0
  while k lt n
    if f[k] le 1.01e6
      let i1 = k
    end
    let k = k + 1
  end
  let tail_noise_1mhz_pa = s[i1]*1e12
  echo "tail_noise_1mhz_pa = $&tail_noise_1mhz_pa"
else
  echo "bias: no white floor found in the tail noise"
end
setplot const

* ---- core off: operating point with en low
alterparam enable=0
reset
op
let icore_off = -i(vcore)*1e6
let disabled_current_ua = -1
if icore_off gt -1
  let disabled_current_ua = abs(icore_off)
  echo "disabled_current_ua = $&disabled_current_ua"
end

* ---- enable edge at ten: the last time the tail current crosses 90 % of its
* enabled operating point (so a later dip counts), and its overshoot
tran 2p 2.3n 0 5p
let itail = i(vsense)
let t90 = -1
let imax = -1
meas tran imax max itail from=$&ten_s to=2.3n
if $itail_op gt 1e-3
  let level = 0.9*$itail_op
  meas tran t90 when itail=$&level cross=last from=$&ten_s
end
if (t90 gt 0) and (imax gt 0)
  let tail_on_ns = (t90 - ten_s)*1e9
  let tail_overshoot_pct = (imax/$itail_op - 1)*100
  echo "tail_on_ns = $&tail_on_ns"
  echo "tail_overshoot_pct = $&tail_overshoot_pct"
else
  echo "bias: the tail current did not reach 90 % of its operating point"
end

* ---- start-up of the tail's self-biased loop: vcc ramps from 0 in 1 ns, the
* deck's initial point is the loop's zero-current state. The loop's diode node
* g1 must reach its operating point. The filtered gate g3 starts at vcc and
* settles over about 1.5 us, and until then rf feeds g1 some 35 uA, so g1
* reads about 65 mV high at 40 ns
alterparam enable=1
alterparam supramp=1
reset
tran 20p 40n 0 50p
let g1su = -1
meas tran g1su avg v(xtail.g1) from=38n to=40n
if g1su gt 0
  let startup_loop_error_mv = (g1su - $g1_op)*1e3
  echo "startup_loop_error_mv = $&startup_loop_error_mv"
else
  echo "bias: the tail did not start"
end

* ---- buffer output: bp/bn driven at 26 GHz, 0.45 V peak per side, around the
* DC base level, through 3 ohm
alterparam supramp=0
alterparam rdrv=3
alterparam adrv=0.45
alterparam vbx=$vbias_op
reset
tran 0.5p 1.2n 0 1p
let pw_p = v(outp)*v(outp)/50
let pw_n = v(outn)*v(outn)/50
let pav_p = -1
let pav_n = -1
let vsink_p = -1
let vsink_n = -1
let vfol = -1
meas tran pav_p avg pw_p from=0.8462n to=1.1539n
meas tran pav_n avg pw_n from=0.8462n to=1.1539n
meas tran vsink_p min v(xbuffer.ep) from=0.8n to=1.2n
meas tran vsink_n min v(xbuffer.en) from=0.8n to=1.2n
let vce_f = v(vbuf) - v(xbuffer.ep)
meas tran vfol max vce_f from=0.8n to=1.2n
if (pav_p gt 0) and (pav_n gt 0) and (vsink_p gt -1) and (vsink_n gt -1) and (vfol gt 0)
  let pout_min_dbm = 10*log10(min(pav_p, pav_n)/1e-3)
  let buffer_sink_vce_min_v = min(vsink_p, vsink_n)
  let follower_vce_max_v = vfol
  echo "pout_min_dbm = $&pout_min_dbm"
  echo "buffer_sink_vce_min_v = $&buffer_sink_vce_min_v"
  echo "follower_vce_max_v = $&follower_vce_max_v"
else
  echo "bias: the output-power run did not measure"
end
rusage time

* ---- bands 0 to 3, every segment of the tail parked
alterparam parked=4
alterparam supramp=0
alterparam adrv=0
alterparam rdrv=1e9
reset
op
let core_current_band0_ma = -i(vcore)*1e3
if core_current_band0_ma gt 0
  echo "core_current_band0_ma = $&core_current_band0_ma"
end

* ---- every rail from 0 V in 1 us, band 15. The filter holds the tail's pmos
* off through the ramp, and the tail reaches its operating point from below
* about 2 us later, so the run goes on to 3 us and the settled current is read
* at its end. The bench has no kick and its core does not oscillate, so the
* core current is read without averaging.
* ngspice checks the npn13G2 against the card in this run only, so every
* warning in the log comes from the ramp.
alterparam parked=0
alterparam ramp=1
option warn=1 maxwarns=100
reset
tran 1n 3u 0 2n
option warn=0
let icore = -i(vcore)*1e3
let ipeak = -1
let isettled = -1
let g1end = -1
meas tran ipeak max icore from=0 to=3u
meas tran isettled avg icore from=2.98u to=3u
meas tran g1end avg v(xtail.g1) from=2.98u to=3u
if isettled gt 0
  let ramp_core_peak_ma = ipeak
  let ramp_settled_ma = isettled
  let ramp_peak_ratio = ipeak/isettled
  let ramp_settled_error_pct = (isettled/$core_op - 1)*100
  let ramp_loop_error_mv = (g1end - $g1_op)*1e3
  echo "ramp_peak_ratio = $&ramp_peak_ratio"
  echo "ramp_core_peak_ma = $&ramp_core_peak_ma"
  echo "ramp_settled_ma = $&ramp_settled_ma"
  echo "ramp_settled_error_pct = $&ramp_settled_error_pct"
  echo "ramp_loop_error_mv = $&ramp_loop_error_mv"
else
  echo "bias: the ramp run did not measure"
end

* lv gates of the tail in the ramp; the post step counts these and ngspice's
* npn warnings
set lv_labels = ( xmp1.gs xmp2.gs xmp2.gd xmp3.gs xmp3.gd xmip.gs xmip.gd xmin.gs xmin.gd xmen.gs xmen.gd )
set lv_gates = ( xtail.g1 xtail.g1 xtail.g1 xtail.g3 xtail.g3 en en en en xtail.enb xtail.enb )
set lv_terms = ( v(vcc) v(vcc) v(xtail.x) v(vcc) v(xtail.b) v(vcc) v(xtail.enb) 0 v(xtail.enb) 0 v(xtail.b) )
foreach s 0 1 2 3
  set lv_labels = ( $lv_labels xps{$s}.gs xps{$s}.gd xps{$s}.gb )
  set lv_gates = ( $lv_gates park{$s} park{$s} park{$s} )
  set lv_terms = ( $lv_terms v(xtail.s{$s}) v(xtail.b) v(vcc) )
end
let ramp_lv_gate_max_v = 0
let k = 0
foreach label $lv_labels
  let k = k + 1
  set gate = $lv_gates[$&k]
  set term = $lv_terms[$&k]
  let lv_peak = vecmax(abs(v($gate) - $term))
  echo "lv_gate_v tail.$label $&lv_peak"
  if lv_peak gt ramp_lv_gate_max_v
    let ramp_lv_gate_max_v = lv_peak
  end
end
echo "ramp_lv_gate_max_v = $&ramp_lv_gate_max_v"
.endc

.end
