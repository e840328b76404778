* core: AC probe of the tank at band 15, vtune 0.3 V, core on and off, differential and common mode

.param band=15 enable=1 ten=1n dm=1 cm=0
.param vt=0.3 vt1=0.3 vt2=0.3 vt3=0.3 vt4=0.3 tstep=1 hold=1 hold_mid=1
.include vco_fixture.sp

* differential and common-mode test currents into the bases
idm bn bp dc 0 ac {dm}
icp 0 bp dc 0 ac {cm}
icn 0 bn dc 0 ac {cm}

.control
set num_threads=1

* bias
op
let core_current_ma = -vcore#branch*1e3
let tail_v = v(tail)
let vbias_v = v(vbias)
print core_current_ma tail_v vbias_v

* Differential admittance across the bases, core on: the resonance is where its
* susceptance crosses zero, and its conductance there is negative.
ac lin 501 15e9 40e9
let y = 1/(v(bp)-v(bn))
let g = real(y)
let b = imag(y)
let f_on = 0
let g_on = 1
meas ac f_on when b=0 cross=1
meas ac g_on find g at=f_on

* plots go with each reset, so the results ride in variables
set f_on_s = "$&f_on"
set g_on_s = "$&g_on"

* Common mode: a parallel resonance (susceptance rising through zero) with
* negative conductance is a common-mode oscillation.
alterparam dm=0
alterparam cm=1
reset
ac dec 100 1e9 200e9
let ycm = 1/v(bp)
let gcm = real(ycm)
let bcm = imag(ycm)
let n = length(bcm)
let k = 1
let cm_negative_resonances = 0
let cm_resonances = 0
while k lt n
  if (bcm[k-1] lt 0) and (bcm[k] ge 0)
    let cm_resonances = cm_resonances + 1
    if gcm[k] lt 0
      let cm_negative_resonances = cm_negative_resonances + 1
    end
  end
  let k = k + 1
end
set cm_neg_s = "$&cm_negative_resonances"
set cm_res_s = "$&cm_resonances"

* tank loss with the core off, at the frequency where the core oscillates
alterparam dm=1
alterparam cm=0
alterparam enable=0
reset
ac lin 501 15e9 40e9
let yoff = 1/(v(bp)-v(bn))
let goff = real(yoff)
let g_off = -1
let f_on = $f_on_s
let g_on = $g_on_s
meas ac g_off find goff at=$f_on_s

if (f_on gt 0) and (g_off gt 0) and (g_on lt 0)
  let core_margin = -g_on/g_off
  let f_on_ghz = f_on/1e9
  let g_on_ms = g_on*1e3
  let g_off_ms = g_off*1e3
  let cm_negative_resonances = $cm_neg_s
  let cm_resonances = $cm_res_s
  print core_margin f_on_ghz g_on_ms g_off_ms cm_negative_resonances cm_resonances
else
  echo "core: no differential resonance with negative conductance (f $f_on_s, on $g_on_s, off $&g_off)"
end
.endc

.end
