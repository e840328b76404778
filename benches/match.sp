* match: band nearest 26.0 GHz under mismatch, its edges and the output

.param band=8 enable=1 ten=10n
.param vt=0.75 vt1={vt} vt2={vt} vt3={vt} vt4={vt} tstep=1 hold=1 hold_mid=1
.include vco_fixture.sp

* start kick into the tank, 40 ps of 6 mA, as in the tune bench
itk bn bp dc 0 pulse(0 6m 20p 10p 10p 20p)

.control
set num_threads=1
save bp bn outp outn vcore#branch

* From band 8 the search walks on measured frequency at 0.75 V towards
* 26.0 GHz until the frequency crosses it, and picks the nearer of the last two
* bands. A reading is the frequency over 0.45 ns after 1.55 ns, and counts only
* if it agrees within 25 MHz with the 0.45 ns before it.
let target = 26e9
let code = 8
let direction = 0
let previous_code = -1
let previous_f = 0
let pick = -1
let pick_f = 0
let pick_outp = 0
let pick_outn = 0
let pick_current = 0
let previous_outp = 0
let previous_outn = 0
let previous_current = 0
let runs = 0
let failed = 0
let f_low = 0
let f_high = 0
while runs lt 8
  set b = "$&code"
  alterparam band=$b
  alterparam vt=0.75
  alterparam tstep=1
  alterparam hold=1
  reset
  option method=trap reltol=1e-3 klu
  tran 1p 2n 0 1p
  let runs = runs + 1
  let vd = v(bp)-v(bn)
  let ta1 = -1
  let ta8 = -1
  let tb1 = -1
  let tb8 = -1
  let outp_pp = -1
  let outn_pp = -1
  let icore = 1
  meas tran ta1 when vd=0 rise=1 from=1.1n
  meas tran ta8 when vd=0 rise=8 from=1.1n
  meas tran tb1 when vd=0 rise=1 from=1.55n
  meas tran tb8 when vd=0 rise=8 from=1.55n
  meas tran outp_pp pp v(outp) from=1.55n to=2n
  meas tran outn_pp pp v(outn) from=1.55n to=2n
  meas tran icore avg vcore#branch from=1.55n to=2n
  if (ta1 le 0) or (ta8 le ta1) or (tb1 le 0) or (tb8 le tb1) or (outp_pp le 0) or (outn_pp le 0) or (icore ge 0)
    echo "match_failed $b 0.75"
    let failed = 1
    break
  end
  let fa = 7/(ta8-ta1)
  let fnow = 7/(tb8-tb1)
  echo "match_point $b 0.75 $&fnow $&outp_pp $&outn_pp $&icore"
  if abs(fa - fnow) gt 25e6
    echo "match_unsettled $b 0.75 $&fa $&fnow"
    let failed = 1
    break
  end

  let step = 1 - 2*(fnow lt target)
  if direction eq 0
    let direction = step
  end
  if step ne direction
    let pick = code
    let pick_f = fnow
    let pick_outp = outp_pp
    let pick_outn = outn_pp
    let pick_current = -icore
    if abs(previous_f - target) lt abs(fnow - target)
      let pick = previous_code
      let pick_f = previous_f
      let pick_outp = previous_outp
      let pick_outn = previous_outn
      let pick_current = previous_current
    end
    break
  end
  let previous_code = code
  let previous_f = fnow
  let previous_outp = outp_pp
  let previous_outn = outn_pp
  let previous_current = -icore
  let code = code + direction
  if (code lt 0) or (code gt 15)
    let pick = previous_code
    let pick_f = previous_f
    let pick_outp = previous_outp
    let pick_outn = previous_outn
    let pick_current = previous_current
    break
  end
end

* edges of the picked band: 0.3 V from start-up, then a step to 1.2 V read 1.6 ns later
if (failed eq 0) and (pick ge 0)
  set b = "$&pick"
  alterparam band=$b
  alterparam vt=0.3
  alterparam vt1=1.2
  alterparam vt2=1.2
  alterparam vt3=1.2
  alterparam vt4=1.2
  alterparam tstep=2.5n
  alterparam hold=1.5n
  reset
  option method=trap reltol=1e-3 klu
  tran 1p 5n 0 1p
  let runs = runs + 1
  let vd = v(bp)-v(bn)
  let ta1 = -1
  let ta8 = -1
  let tb1 = -1
  let tb8 = -1
  meas tran ta1 when vd=0 rise=1 from=1.6n
  meas tran ta8 when vd=0 rise=8 from=1.6n
  meas tran tb1 when vd=0 rise=1 from=2.05n
  meas tran tb8 when vd=0 rise=8 from=2.05n
  if (ta1 gt 0) and (ta8 gt ta1) and (tb1 gt 0) and (tb8 gt tb1)
    if abs(7/(ta8-ta1) - 7/(tb8-tb1)) lt 25e6
      let f_low = 7/(tb8-tb1)
    end
  end
  let ta1 = -1
  let ta8 = -1
  let tb1 = -1
  let tb8 = -1
  meas tran ta1 when vd=0 rise=1 from=4.1n
  meas tran ta8 when vd=0 rise=8 from=4.1n
  meas tran tb1 when vd=0 rise=1 from=4.55n
  meas tran tb8 when vd=0 rise=8 from=4.55n
  if (ta1 gt 0) and (ta8 gt ta1) and (tb1 gt 0) and (tb8 gt tb1)
    if abs(7/(ta8-ta1) - 7/(tb8-tb1)) lt 25e6
      let f_high = 7/(tb8-tb1)
    end
  end
  echo "match_edges $b $&f_low $&f_high"
end

* figures only from a search that finished with settled readings
if (failed eq 0) and (pick ge 0) and (f_low gt 0) and (f_high gt 0)
  let hold_margin_mhz = (target - f_low)/1e6
  if (f_high - target)/1e6 lt hold_margin_mhz
    let hold_margin_mhz = (f_high - target)/1e6
  end
  let swing_min = pick_outp
  if pick_outn lt swing_min
    let swing_min = pick_outn
  end
  let pout_min_dbm = 10*log10((swing_min/2)^2/(2*50)/1e-3)
  let band_picked = pick
  let core_current_ma = pick_current*1e3
  let centre_ghz = pick_f/1e9
  print hold_margin_mhz pout_min_dbm band_picked core_current_ma centre_ghz
else
  echo "match: no figures, the search did not finish with settled readings after $&runs runs"
end
.endc

.end
