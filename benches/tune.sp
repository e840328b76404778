* tune: every band at five tuning voltages, read once the oscillation has settled

.param band=0 enable=1 ten=10n
.param vt=0.3 vt1=0.4 vt2=0.75 vt3=1.1 vt4=1.2 tstep=2n hold=2n hold_mid=2.5n
.include vco_fixture.sp

* ngspice checks the npn13G2 against the card's vce_max and vbe_max
.option warn=1 maxwarns=200

* Start kick into the tank, 40 ps of 6 mA, which starts the tank near its final
* swing, so that the first point is read 2 ns after the start. An .ic on the
* bases failed the operating point at ff_hot in band 15.
itk bn bp dc 0 pulse(0 6m 20p 10p 10p 20p)

.control
set num_threads=1
save bp bn outp outn vtune vcore#branch
+ xvar.xmainh_gp xvar.xmainh_gn xvar.xmainl_gp xvar.xmainl_gn
+ xvar.xtrim0h_gp xvar.xtrim0h_gn xvar.xtrim0l_gp xvar.xtrim0l_gn
+ xvar.xtrim1h_gp xvar.xtrim1h_gn xvar.xtrim1l_gp xvar.xtrim1l_gn
+ xvar.xtrim2h_gp xvar.xtrim2h_gn xvar.xtrim2l_gp xvar.xtrim2l_gn
+ xvar.xtrim3h_gp xvar.xtrim3h_gn xvar.xtrim3l_gp xvar.xtrim3l_gn
+ xvar.tune0 xvar.tune1 xvar.tune2 xvar.tune3
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14
+ xbank.xu0_a xbank.xu1_a xbank.xu2_a xbank.xu3_a xbank.xu4_a xbank.xu5_a xbank.xu6_a xbank.xu7_a
+ xbank.xu8_a xbank.xu9_a xbank.xu10_a xbank.xu11_a xbank.xu12_a xbank.xu13_a xbank.xu14_a
+ xbank.xu0_b xbank.xu1_b xbank.xu2_b xbank.xu3_b xbank.xu4_b xbank.xu5_b xbank.xu6_b xbank.xu7_b
+ xbank.xu8_b xbank.xu9_b xbank.xu10_b xbank.xu11_b xbank.xu12_b xbank.xu13_b xbank.xu14_b

* One run a band: start-up at 0.3 V for 2 ns, then steps to 0.4, 0.75, 1.1 and
* 1.2 V, held for 2, 2.5, 2.5 and 2 ns. A step couples a share of itself onto
* the varactor gates, which relax through their 1 kohm feeds in about 0.5 ns,
* so the two 0.35 V steps get the longer holds; with 1.5 ns holds bands 0 to 2
* still moved 30 to 80 MHz between the two halves of the 0.75 V reading. Each
* point is read over the last 0.9 ns of its hold, in two halves, and counts
* only if frequency and swing agree between them (settled). A band with an
* unsettled point runs once more with every time 2.5 times as long; the post
* step takes the last line of each point.
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach stretch 1 2.5
    let hold_s = $stretch*2e-9
    let mid_s = $stretch*2.5e-9
    let first_s = $stretch*2e-9
    let ends = vector(5)
    let ends[0] = first_s
    let ends[1] = ends[0] + hold_s
    let ends[2] = ends[1] + mid_s
    let ends[3] = ends[2] + mid_s
    let ends[4] = ends[3] + hold_s
    let tend = ends[4]
    alterparam band=$b
    alterparam tstep=$&first_s
    alterparam hold=$&hold_s
    alterparam hold_mid=$&mid_s
    reset

    * reset restores the deck's options, so the integration is set after it;
    * trapezoidal at a 1 ps step reads 0.23 % below a 0.1 ps reference, the same
    * in every bench
    option method=trap reltol=1e-3 klu
    tran 1p $&tend 0 1p
    rusage time
    let vd = v(bp)-v(bn)

    let unsettled = 0
    let k = 0
    let var_max = 0
    let bank_max = 0
    foreach v 0.3 0.4 0.75 1.1 1.2
      let t_end = ends[k]
      let a0 = t_end - 0.9n
      let b0 = t_end - 0.45n
      let k = k + 1

      * markers, so that a measure that did not run leaves no point
      let ta1 = -1
      let ta8 = -1
      let tb1 = -1
      let tb8 = -1
      let vda = -1
      let vdb = -1
      let outp_pp = -1
      let outn_pp = -1
      let icore = 1
      meas tran ta1 when vd=0 rise=1 from=$&a0
      meas tran ta8 when vd=0 rise=8 from=$&a0
      meas tran tb1 when vd=0 rise=1 from=$&b0
      meas tran tb8 when vd=0 rise=8 from=$&b0
      meas tran vda pp vd from=$&a0 to=$&b0
      meas tran vdb pp vd from=$&b0 to=$&t_end
      meas tran outp_pp pp v(outp) from=$&b0 to=$&t_end
      meas tran outn_pp pp v(outn) from=$&b0 to=$&t_end
      meas tran icore avg vcore#branch from=$&b0 to=$&t_end
      * Gate-to-terminal voltages of the lv devices of the tank while the point
      * is read; ngspice does not check the PSP devices itself. The 50 ps steps
      * of the bench's tuning source kick the gates, which no loop filter does.
      * A let whose node name comes out wrong fails and leaves the previous d in
      * place; the post step fails the run on ngspice's "RHS ... invalid" line.
      * Braces end a variable name before a dot, and index has no underscore
      * because ngspice does not expand $&a_b inside $tunes[...].
      set tunes = ( vtune xvar.tune0 xvar.tune1 xvar.tune2 xvar.tune3 )
      let index = 0
      foreach group main trim0 trim1 trim2 trim3
        let index = index + 1
        set tune = $tunes[$&index]
        foreach side h l
          foreach pin gp gn
            let d = abs(v(xvar.x{$group}{$side}_$pin))
            meas tran m max d from=$&a0 to=$&t_end
            let var_max = var_max + (m - var_max)*(m gt var_max)
            let d = abs(v(xvar.x{$group}{$side}_$pin)-v($tune))
            meas tran m max d from=$&a0 to=$&t_end
            let var_max = var_max + (m - var_max)*(m gt var_max)
          end
        end
      end
      foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
        foreach pin a b
          let d = abs(v(on$unit)-v(xbank.xu{$unit}_$pin))
          meas tran m max d from=$&a0 to=$&t_end
          let bank_max = bank_max + (m - bank_max)*(m gt bank_max)
        end
      end

      if (ta1 gt 0) and (ta8 gt ta1) and (tb1 gt 0) and (tb8 gt tb1) and (vdb gt 0.05) and (outp_pp gt 0) and (outn_pp gt 0) and (icore lt 0)
        let fa = 7/(ta8-ta1)
        let fosc = 7/(tb8-tb1)
        if (abs(fa-fosc) lt 25e6) and (abs(vda-vdb) lt 0.03*vdb)
          echo "tune_point $b $v $&fosc $&outp_pp $&outn_pp $&icore $&vdb"
        else
          let unsettled = 1
          echo "tune_unsettled $b $v $&fa $&fosc $&vda $&vdb"
        end
      else
        let unsettled = 1
        echo "tune_missing $b $v"
      end
    end

    echo "lv_gate_v varactor_band$b $&var_max"
    echo "lv_gate_v bank_band$b $&bank_max"

    if unsettled eq 0
      break
    end
  end
end

* Band 15 at 1.1 V again, started from its own operating point and read once
* the start-up has settled. Every bias node behind the varactor then starts
* where it settles, so the two readings differ by what the steps left
* unsettled.
alterparam band=15
alterparam vt=1.1
alterparam vt1=1.1
alterparam vt2=1.1
alterparam vt3=1.1
alterparam vt4=1.1
reset
option method=trap reltol=1e-3 klu
tran 1p 4n 0 1p
rusage time
let vd = v(bp)-v(bn)
let ta1 = -1
let ta8 = -1
let tb1 = -1
let tb8 = -1
meas tran ta1 when vd=0 rise=1 from=3.1n
meas tran ta8 when vd=0 rise=8 from=3.1n
meas tran tb1 when vd=0 rise=1 from=3.55n
meas tran tb8 when vd=0 rise=8 from=3.55n
if (ta1 gt 0) and (ta8 gt ta1) and (tb1 gt 0) and (tb8 gt tb1)
  let fa = 7/(ta8-ta1)
  let fosc = 7/(tb8-tb1)
  if abs(fa-fosc) lt 25e6
    echo "tune_static 15 1.1 $&fosc"
  else
    echo "tune_static_unsettled 15 1.1 $&fa $&fosc"
  end
else
  echo "tune_static_unsettled 15 1.1 -1 -1"
end
.endc

.end
