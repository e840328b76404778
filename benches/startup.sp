* startup: lowest band, enable edge, started by seeded tank noise

.param band=15 enable=0 ten=0.5n
.param vt=0.3 vt1=0.3 vt2=0.3 vt3=0.3 vt4=0.3 tstep=1 hold=1 hold_mid=1
.param tsample=1p sigma=0
.csparam ten_s={ten} tsample_s={tsample}
.include vco_fixture.sp

* Devices are silent in transient, so this source stands in for the tank's
* thermal noise. Its sigma is set from the .noise run below. The steps of
* trrandom every 1 ps stopped runs with 'timestep too small' at a 1 ps
* maximum step, so the transient keeps its step at 0.5 ps.
itn bp bn dc 0 ac 1 trrandom(2 {tsample} 0 {sigma} 0)

.control
set num_threads=1
option method=gear reltol=1e-4

* tank noise with the core off, referred to itn
noise v(bp,bn) itn lin 1 26e9 26e9
let tank_density = inoise_spectrum
let tank_sigma = tank_density*sqrt(1/(2*tsample_s))
let tank_noise_sigma_ua = tank_sigma*1e6
echo "tank_noise_sigma_ua = $&tank_noise_sigma_ua"
alterparam sigma=$&tank_sigma
reset

* enable edge and growth; trapezoidal integration adds no numerical damping to
* the growing envelope
option method=trap reltol=1e-3
save bp bn vcore#branch
tran 0.25p 6n 0 0.5p
rusage time
let vd = v(bp)-v(bn)
let avd = abs(vd)

* waveform for the datasheet's start-up plot
set wr_vecnames
set wr_singlescale
wrdata startup.txt vd

* A failed meas keeps its old value, so each one starts from a marker and
* nothing is printed unless all of them ran and the amplitude had settled.
let vd_max = -1
let vd_min = 1
let vd_max_early = -1
let vd_min_early = 1
let icore = 1
meas tran vd_max max vd from=5n to=6n
meas tran vd_min min vd from=5n to=6n
meas tran vd_max_early max vd from=4n to=5n
meas tran vd_min_early min vd from=4n to=5n
meas tran icore avg vcore#branch from=5n to=6n
let amplitude = (vd_max - vd_min)/2
let settle = abs((vd_max_early - vd_min_early)/2 - amplitude)/amplitude
let level = 0.9*amplitude

let t90 = -1
if (amplitude gt 0.05) and (settle lt 0.03)
  meas tran t90 when avd=$&level cross=1 from=$&ten_s
end

if (t90 gt 0) and (icore lt 0)
  let t90_ns = (t90 - ten_s)*1e9
  let core_current_ma = -icore*1e3
  echo "t90_ns = $&t90_ns"
  echo "core_current_ma = $&core_current_ma"
  echo "final_amplitude_v = $&amplitude"
else
  echo "startup: no settled oscillation (amplitude $&amplitude V, change between the last two ns $&settle)"
end
.endc

.end
