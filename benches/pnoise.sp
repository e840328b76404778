* pnoise: Leeson phase noise estimate at 26.0 GHz, in the band that holds it at this corner (estimate, not a periodic noise analysis)

.param band=8 enable=1 ten=1n
.param vt=0.75 vt1={vt} vt2={vt} vt3={vt} vt4={vt} tstep=1 hold=1 hold_mid=1
.param ikick=1m
.include vco_fixture.sp

* test current into bp: AC and noise input, and a 40 ps start kick in transient
itn bn bp dc 0 ac 1 pulse(0 {ikick} 20p 10p 10p 20p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bp bn

* The band is found on measured frequency at 0.75 V: from band 8 the search
* walks towards 26.0 GHz until the frequency crosses it, and keeps the nearer
* of the last two bands. Then two secant steps on vtune bring the carrier to
* 26.0 GHz. Every reading is the mean frequency over 0.45 ns after 1.55 ns.
let target = 26e9
let code = 8
let direction = 0
let previous_code = -1
let previous_f = 0
let chosen = -1
let chosen_f = 0
let trials = 0
let failed = 0

* state of the vtune steps, made before the first run so that it outlives every plot
let v_a = 0.75
let f_a = 0
let v_b = 0.75
let f_b = 0
let v_next = 0.75
let steps = 0
let pnoise_band = -1
let pnoise_vtune_v = 0
while trials lt 8
  set b = "$&code"
  alterparam band=$b
  alterparam vt=0.75
  reset
  option method=trap reltol=1e-3
  tran 1p 2n 0 1p
  let trials = trials + 1
  let vd = v(bp)-v(bn)
  let t1 = -1
  let t8 = -1
  meas tran t1 when vd=0 rise=1 from=1.55n
  meas tran t8 when vd=0 rise=8 from=1.55n
  if (t1 le 0) or (t8 le t1)
    let failed = 1
    break
  end
  let fnow = 7/(t8-t1)
  echo "pnoise_search $b 0.75 $&fnow"
  let step = 1 - 2*(fnow lt target)
  if direction eq 0
    let direction = step
  end
  if step ne direction
    let chosen = code
    let chosen_f = fnow
    if abs(previous_f - target) lt abs(fnow - target)
      let chosen = previous_code
      let chosen_f = previous_f
    end
    break
  end
  let previous_code = code
  let previous_f = fnow
  let code = code + direction
  if (code lt 0) or (code gt 15)
    let chosen = previous_code
    let chosen_f = previous_f
    break
  end
end

* vtune for 26.0 GHz in the chosen band, from 0.75 V and a first guess at 0.9 GHz/V
let v_a = 0.75
let f_a = chosen_f
let v_b = 0.75 + (target - chosen_f)/0.9e9
let v_b = 0.3 + (v_b - 0.3)*(v_b gt 0.3)
let v_b = 1.2 + (v_b - 1.2)*(v_b lt 1.2)
set b = "$&chosen"
while (steps lt 2) and (failed eq 0) and (chosen ge 0)
  set v = "$&v_b"
  alterparam band=$b
  alterparam vt=$v
  reset
  option method=trap reltol=1e-3
  tran 1p 2n 0 1p
  let steps = steps + 1
  let vd = v(bp)-v(bn)
  let t1 = -1
  let t8 = -1
  meas tran t1 when vd=0 rise=1 from=1.55n
  meas tran t8 when vd=0 rise=8 from=1.55n
  if (t1 le 0) or (t8 le t1)
    let failed = 1
    break
  end
  let f_b = 7/(t8-t1)
  echo "pnoise_search $b $v $&f_b"
  if abs(f_b - f_a) lt 1e6
    break
  end
  let v_next = v_b + (target - f_b)*(v_b - v_a)/(f_b - f_a)
  let v_a = v_b
  let f_a = f_b
  let v_b = 0.3 + (v_next - 0.3)*(v_next gt 0.3)
  let v_b = 1.2 + (v_b - 1.2)*(v_b lt 1.2)
end

if (failed eq 0) and (chosen ge 0)
  set v = "$&v_b"
  let pnoise_band = chosen
  let pnoise_vtune_v = v_b
  print pnoise_band pnoise_vtune_v
  alterparam band=$b
  alterparam vt=$v
  reset

  * settled oscillation, core on, with the integration of the search
  option method=trap reltol=1e-3
  tran 0.5p 4n 2n 1p
  rusage time
  wrdata oscillation.txt v(bp) v(bn)
  let vd = v(bp)-v(bn)
  let tfirst = 1
  let tlast = 0
  meas tran tfirst when vd=0 rise=1 from=3n
  meas tran tlast when vd=0 rise=21 from=3n

  if tlast gt tfirst
    let fosc = 20/(tlast-tfirst)
    set carrier = "$&fosc"
    delete all

    * Flicker corner from the output noise of the tail node (common point of
    * the emitter coils) from 10 kHz to 1 GHz. The post step takes the white
    * floor as the median density over 100 MHz to 1 GHz, and the corner as the
    * highest frequency where the density is still sqrt(2) times that floor.
    noise v(tail) itn dec 10 10e3 1e9
    setplot previous
    wrdata baseband.txt onoise_spectrum

    * noise referred to the tank current at the carrier, core on then off
    noise v(bp,bn) itn lin 1 $carrier $carrier
    set core_on = "$&inoise_spectrum"
    alterparam enable=0
    reset
    noise v(bp,bn) itn lin 1 $carrier $carrier
    set core_off = "$&inoise_spectrum"
    echo "pnoise_density $carrier $core_on $core_off"

    * tank impedance with the core off
    ac lin 601 18e9 36e9
    let z = v(bp)-v(bn)
    wrdata tank_z.txt z
  else
    echo "pnoise: no oscillation in the transient"
  end
else
  echo "pnoise: no band found for 26.0 GHz after $&trials runs"
end
.endc

.end
