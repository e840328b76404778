* match: band nearest 26.0 GHz under mismatch, its edges and the output

.param band=8 vt=0.75 enable=1 ten=10n
.include vco_fixture.sp

* small start kick, as thermal noise would give
.ic v(bp)=1.45 v(bn)=1.35

.control
set num_threads=1
save bp bn outp outn vcore#branch

* search state, made before the first run so that it outlives every plot
let target = 26e9
let measured = vector(16)*0
let centre = vector(16)*0
let swing_p = vector(16)*0
let swing_n = vector(16)*0
let current = vector(16)*0
let code = 0
let bit = 8
let pick = -1
let trial = 0
let vnow = 0.75
let f_low = 0
let f_high = 0
let runs = 0
let failed = 0
let finished = 0

* Successive approximation finds the highest code still at or above the
* target (frequency falls as the code rises), then the nearer of that code and
* the next one is picked and run at both ends of the tuning range.
while runs lt 8
  if bit ge 1
    let trial = code + bit
    let vnow = 0.75
  else
    if measured[code] eq 0
      let trial = code
      let vnow = 0.75
    else
      let step_up = 0
      if code lt 15
        if measured[code+1] eq 0
          let step_up = 1
        end
      end
      if step_up eq 1
        let trial = code + 1
        let vnow = 0.75
      else
        if pick lt 0
          let pick = code
          if code lt 15
            if abs(centre[code+1] - target) lt abs(centre[code] - target)
              let pick = code + 1
            end
          end
        end
        let trial = pick
        if f_low eq 0
          let vnow = 0.3
        else
          if f_high eq 0
            let vnow = 1.2
          else
            let finished = 1
            break
          end
        end
      end
    end
  end

  set b = "$&trial"
  set v = "$&vnow"
  alterparam band=$b
  alterparam vt=$v
  reset

  * reset restores the deck's options, so the main bench's integration is set
  * after it: trapezoidal at reltol 1e-3 reads within 0.1 % of Gear at 1e-4
  option method=trap reltol=1e-3
  tran 0.5p 2.6n 0 1p
  let runs = runs + 1

  * zeros stand for measures that did not run
  let vd = v(bp)-v(bn)
  let tfirst = 0
  let tlast = 0
  let outp_pp = 0
  let outn_pp = 0
  meas tran tfirst when vd=0 rise=1 td=1.9n
  meas tran tlast when vd=0 rise=11 td=1.9n
  meas tran outp_pp pp v(outp) from=2.0n to=2.6n
  meas tran outn_pp pp v(outn) from=2.0n to=2.6n
  meas tran icore avg vcore#branch from=2.0n to=2.6n
  if tfirst le 0 or tlast le tfirst or outp_pp le 0 or outn_pp le 0
    echo "match_failed $b $v"
    let failed = 1
    break
  end
  let fosc = 10/(tlast-tfirst)
  echo "match_point $b $v $&fosc $&outp_pp $&outn_pp $&icore"

  if vnow eq 0.75
    let measured[trial] = 1
    let centre[trial] = fosc
    let swing_p[trial] = outp_pp
    let swing_n[trial] = outn_pp
    let current[trial] = -icore
  else
    if vnow lt 0.75
      let f_low = fosc
    else
      let f_high = fosc
    end
  end

  if bit ge 1
    if fosc ge target
      let code = trial
    end
    if bit eq 1
      let bit = 0
    else
      let bit = bit/2
    end
  end
end

* figures only from a search that finished
if finished eq 1 and failed eq 0
  let hold_margin_mhz = (target - f_low)/1e6
  if (f_high - target)/1e6 lt hold_margin_mhz
    let hold_margin_mhz = (f_high - target)/1e6
  end
  let swing_min = swing_p[pick]
  if swing_n[pick] lt swing_min
    let swing_min = swing_n[pick]
  end
  let pout_min_dbm = 10*log10((swing_min/2)^2/(2*50)/1e-3)
  let band_picked = pick
  let core_current_ma = current[pick]*1e3
  let centre_ghz = centre[pick]/1e9
  print hold_margin_mhz pout_min_dbm band_picked core_current_ma centre_ghz
else
  echo "match: no figures, the search did not finish after $&runs runs"
end
.endc

.end
