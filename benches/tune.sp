* tune: every band at five tuning voltages, buffer into 50 ohm, prescaler input as load

.param band=0 vt=0.75 enable=1 ten=10n
.include vco_fixture.sp

* small start kick, as thermal noise would give
.ic v(bp)=1.45 v(bn)=1.35

.control
set num_threads=1
save bp bn outp outn vcore#branch
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach v 0.3 0.4 0.75 1.1 1.2
    alterparam band=$b
    alterparam vt=$v
    reset

    * reset restores the deck's options, so the main bench's integration is set
    * after it: trapezoidal at reltol 1e-3 reads within 0.1 % of Gear at 1e-4.
    * The run ends 50 ps past the last window, because one point once stopped on
    * 'timestep too small' at the very end of the run.
    option method=trap reltol=1e-3
    tran 0.5p 2.65n 0 1p
    let vd = v(bp)-v(bn)

    * markers, so that a measure that did not run leaves no point
    let tfirst = -1
    let tlast = -1
    let outp_pp = -1
    let outn_pp = -1
    let icore = 1
    meas tran tfirst when vd=0 rise=1 td=1.9n
    meas tran tlast when vd=0 rise=11 td=1.9n
    meas tran outp_pp pp v(outp) from=2.0n to=2.6n
    meas tran outn_pp pp v(outn) from=2.0n to=2.6n
    meas tran icore avg vcore#branch from=2.0n to=2.6n
    if (tfirst gt 0) and (tlast gt tfirst) and (outp_pp gt 0) and (outn_pp gt 0) and (icore lt 0)
      let fosc = 10/(tlast-tfirst)
      echo "tune_point $b $v $&fosc $&outp_pp $&outn_pp $&icore"
    else
      echo "tune_missing $b $v"
    end
  end
end
.endc

.end
