* CML divide-by-64 prescaler: division, freeze hold and residue
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/pre_bias.spice
.include ../cells/pre_input.spice
.include ../cells/cml_div2.spice
.include ../cells/cml2cmos.spice
.include ../cells/cmos2cml.spice
.include ../cells/prescaler.spice

.param vdd=1.5 vpre=2.5 vddd=1.2
.param fin=26e9 amp=0.45
.csparam vpre_v={vpre} vddd_v={vddd}

* supplies
vpre vpre 0 {vpre}
vddd vddd 0 {vddd}
vcm cm 0 {vdd}

* tank stand-in, 100 ohm per side around the core supply
vsp sp cm dc 0 ac 0.5 sin(0 {amp} {fin})
vsn sn cm dc 0 ac -0.5 sin(0 {-amp} {fin})
rsp sp inp 100
rsn sn inn 100

* Freeze: frozen at start, released at 1 ns, frozen at 8 ns, released at
* 10 ns, frozen at 13 ns. The edges come through an lv inverter.
vfrzb frzb 0 pwl(0 0 1n 0 1.05n {vddd} 8n {vddd} 8.05n 0 10n 0 10.05n {vddd} 13n {vddd} 13.05n 0)
xmfn frz frzb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfp frz frzb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xp vpre vddd inp inn frz div64 res0 res1 res2 res3 0 prescaler

* next-stage inverters on every output
xl0n div64_b div64 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl0p div64_b div64 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl1n res0_b res0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl1p res0_b res0 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2n res1_b res1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2p res1_b res1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl3n res2_b res2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3p res2_b res2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl4n res3_b res3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl4p res3_b res3 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Every latch starts at zero. While frozen the clock is held low, so the
* slave is transparent and both latches of a stage agree.
.ic v(xp.xdiv1.mp)=2.1 v(xp.xdiv1.mn)=2.4 v(xp.xdiv1.sp)=2.1 v(xp.xdiv1.sn)=2.4
.ic v(xp.xdiv2.mp)=2.1 v(xp.xdiv2.mn)=2.4 v(xp.xdiv2.sp)=2.1 v(xp.xdiv2.sn)=2.4
.ic v(xp.xdiv3.mp)=2.1 v(xp.xdiv3.mn)=2.4 v(xp.xdiv3.sp)=2.1 v(xp.xdiv3.sn)=2.4
.ic v(xp.xdiv4.mp)=2.1 v(xp.xdiv4.mn)=2.4 v(xp.xdiv4.sp)=2.1 v(xp.xdiv4.sn)=2.4
.ic v(xp.xdiv5.mp)=2.1 v(xp.xdiv5.mn)=2.4 v(xp.xdiv5.sp)=2.1 v(xp.xdiv5.sn)=2.4
.ic v(xp.xdiv6.mp)=2.1 v(xp.xdiv6.mn)=2.4 v(xp.xdiv6.sp)=2.1 v(xp.xdiv6.sn)=2.4

.control
set num_threads=1
save vpre#branch vddd#branch vsp#branch sp sn frz div64 res0 res1 res2 res3
+ xp.ck0p xp.ck0n xp.q1p xp.q1n xp.q2p xp.q2n xp.q3p xp.q3n
+ xp.q4p xp.q4n xp.q5p xp.q5n xp.q6p xp.q6n

* tank load per side at 26 GHz
ac lin 1 26e9 26e9
let cin_ff = abs(imag(vsp#branch))/(2*pi*26e9*0.5)*1e15
echo "cin_ff = $&cin_ff"

* nominal band centre, then the top of the range
foreach frequency 26e9 31.6e9
  alterparam fin=$frequency
  reset
  tran 1p 15n
  rusage time

  let fin = $frequency
  if fin lt 30e9
    set band = nom
  else
    set band = top
  end
  let half = vddd_v/2
  let din = v(sp) - v(sn)
  let dck = v(xp.ck0p) - v(xp.ck0n)
  let d3 = v(xp.q3p) - v(xp.q3n)
  let state = (v(xp.q1p) gt v(xp.q1n)) + 2*(v(xp.q2p) gt v(xp.q2n)) + 4*(v(xp.q3p) gt v(xp.q3n))
  + + 8*(v(xp.q4p) gt v(xp.q4n)) + 16*(v(xp.q5p) gt v(xp.q5n)) + 32*(v(xp.q6p) gt v(xp.q6n))
  let cmos = (v(res0) gt half) + 2*(v(res1) gt half) + 4*(v(res2) gt half) + 8*(v(res3) gt half)

  * freeze edges at the prescaler pin
  meas tran t_run1 when v(frz)=$&half fall=1
  meas tran t_stop1 when v(frz)=$&half rise=1
  meas tran t_run2 when v(frz)=$&half fall=2
  meas tran t_stop2 when v(frz)=$&half rise=2

  * Input falling edges between the frz edges against clock edges that reach
  * the first stage in a window 0.5 ns wider at each end. Equal latency at
  * both frz edges gives a slip of 0 or 1.
  let npts = length(time)
  let tnext = time[1,npts-1]
  let infall = (din[0,npts-2] gt 0)*(din[1,npts-1] le 0)
  let ckfall = (dck[0,npts-2] gt 0)*(dck[1,npts-1] le 0)
  let in1 = (tnext gt t_run1)*(tnext lt t_stop1)
  let in2 = (tnext gt t_run2)*(tnext lt t_stop2)
  let wide1 = (tnext gt t_run1-0.5e-9)*(tnext lt t_stop1+0.5e-9)
  let wide2 = (tnext gt t_run2-0.5e-9)*(tnext lt t_stop2+0.5e-9)
  let n_in1 = mean(infall*in1)*length(infall)
  let n_in2 = mean(infall*in2)*length(infall)
  let n_ck1 = mean(ckfall*wide1)*length(ckfall)
  let n_ck2 = mean(ckfall*wide2)*length(ckfall)

  * counter state while frozen
  let t_a = t_stop1 + 0.5e-9
  let t_b = t_run2 - 0.1e-9
  meas tran s_start find state at=0.9n
  meas tran s_hold1 find state at=$&t_a
  meas tran s_hold2 find state at=$&t_b
  meas tran s_end find state at=14.9n
  meas tran r_hold find cmos at=$&t_b
  meas tran r_end find cmos at=14.9n

  let e1 = s_hold1 - s_start - n_ck1
  let e2 = s_end - s_hold2 - n_ck2
  let chain_errors = (e1 - 64*floor(e1/64) ne 0) + (e2 - 64*floor(e2/64) ne 0)
  let hold_errors = s_hold2 ne s_hold1
  let freeze_slip = abs(n_ck1 - n_in1)
  if abs(n_ck2 - n_in2) gt freeze_slip
    let freeze_slip = abs(n_ck2 - n_in2)
  end
  let res_read_errors = (r_hold ne floor(s_hold2/4)) + (r_end ne floor(s_end/4))

  * residue after the second release, sampled just before each q3 edge
  * A chain that does not run leaves these measures without a crossing; the
  * sentinels then count as errors instead of reusing an old value.
  let t_c = t_run2 + 0.2e-9
  let tq1 = -1
  meas tran tq1 when d3=0 cross=1 from=$&t_c
  let step_errors = 0
  let cycles_per_step = 0
  if tq1 gt 0
    let t_s = tq1 - 0.3/fin
    meas tran sample find state at=$&t_s
    let previous = floor(sample/4)
    let t_previous = tq1
    let k = 2
    repeat 8
      let tq = -1
      meas tran tq when d3=0 cross=$&k from=$&t_c
      if tq gt 0
        let t_s = tq - 0.3/fin
        meas tran sample find state at=$&t_s
        let r = floor(sample/4)
        let step = r - previous
        if (step - 16*floor(step/16) ne 1) or (tq le t_previous)
          let step_errors = step_errors + 1
        end
        let previous = r
        let t_previous = tq
      else
        let step_errors = step_errors + 1
      end
      let k = k + 1
    end
    let cycles_per_step = fin*(t_previous - tq1)/8
  else
    let step_errors = 8
  end

  * division ratio over two periods of div64 in the first window
  let tr1 = -1
  let tr3 = -1
  meas tran tr1 when v(div64)=$&half rise=1 from=$&t_run1
  meas tran tr3 when v(div64)=$&half rise=3 from=$&t_run1
  let div_ratio = 0
  let f_div64_mhz = 0
  if (tr1 gt 0) and (tr3 gt tr1)
    let div_ratio = fin*(tr3 - tr1)/2
    let f_div64_mhz = 2/(tr3 - tr1)*1e-6
  end

  * supply currents, running and frozen
  meas tran ipre_run avg i(vpre) from=2n to=7.5n
  meas tran iddd_run avg i(vddd) from=2n to=7.5n
  meas tran ipre_hold avg i(vpre) from=8.5n to=9.8n
  meas tran iddd_hold avg i(vddd) from=8.5n to=9.8n
  let ipre_ma = -ipre_run*1e3
  let iddd_ma = -iddd_run*1e3
  let ipre_frozen_ma = -ipre_hold*1e3
  let iddd_frozen_ma = -iddd_hold*1e3
  let ppre_mw = ipre_ma*vpre_v
  let pddd_mw = iddd_ma*vddd_v

  echo "count_hold_$band = $&s_hold1"
  echo "count_end_$band = $&s_end"
  echo "residue_hold_$band = $&r_hold"
  echo "residue_end_$band = $&r_end"
  echo "div_ratio_$band = $&div_ratio"
  echo "f_div64_mhz_$band = $&f_div64_mhz"
  echo "chain_errors_$band = $&chain_errors"
  echo "hold_errors_$band = $&hold_errors"
  echo "freeze_slip_$band = $&freeze_slip"
  echo "res_read_errors_$band = $&res_read_errors"
  echo "step_errors_$band = $&step_errors"
  echo "cycles_per_step_$band = $&cycles_per_step"
  echo "ipre_ma_$band = $&ipre_ma"
  echo "iddd_ma_$band = $&iddd_ma"
  echo "ipre_frozen_ma_$band = $&ipre_frozen_ma"
  echo "iddd_frozen_ma_$band = $&iddd_frozen_ma"
  echo "ppre_mw_$band = $&ppre_mw"
  echo "pddd_mw_$band = $&pddd_mw"
end
.endc
.end
