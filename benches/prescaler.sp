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
.param fin=26e9 amp=0.45 trun=0.4n tfreeze=6.2n
.csparam vpre_v={vpre} vddd_v={vddd}
.option warn=1 maxwarns=1000

* supplies
vpre vpre 0 {vpre}
vddd vddd 0 {vddd}
vcm cm 0 {vdd}

* tank stand-in, 100 ohm per side around the core supply
vsp sp cm dc 0 ac 0.5 sin(0 {amp} {fin})
vsn sn cm dc 0 ac -0.5 sin(0 {-amp} {fin})
rsp sp inp 100
rsn sn inn 100

* Freeze: frozen at start, released at trun, frozen at tfreeze, released
* 1.2 ns later and frozen again 2.2 ns after that. The edges come through an
* lv inverter. The residue is read 1.3 ns after the last freeze, because the
* slow converters need about 1 ns at ss_cold.
vfrzb frzb 0 pwl(0 0 {trun} 0 {trun+50p} {vddd} {tfreeze} {vddd} {tfreeze+50p} 0
+ {tfreeze+1.2n} 0 {tfreeze+1.25n} {vddd} {tfreeze+3.4n} {vddd} {tfreeze+3.45n} 0)
xmfn frz frzb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfp frz frzb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xp vpre vddd inp inn frz div64 res0 res1 res2 0 prescaler

* next-stage inverters on every output, two on div64 (the wrap counter's clock and
* the residue's top bit)
xl0n div64_b div64 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl0p div64_b div64 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl1n res0_b res0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl1p res0_b res0 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2n res1_b res1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2p res1_b res1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl3n res2_b res2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3p res2_b res2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl4n res3_b div64 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl4p res3_b div64 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The chain starts frozen in state 47, so div64 first falls 17 input cycles
* after the release and rises 32 cycles later. The ratio is taken from that
* rise on, because the first toggle of a stage or converter that has held its
* state since the start comes 2 to 8 ps late.
* While frozen the first clock is low, the slave of every stage is
* transparent, and a master is transparent where the stage before holds 1.
.param ic_high={vpre-0.05} ic_low={vpre-0.35}
.ic v(xp.xdiv1.mp)={ic_high} v(xp.xdiv1.mn)={ic_low} v(xp.xdiv1.sp)={ic_high} v(xp.xdiv1.sn)={ic_low}
.ic v(xp.xdiv2.mp)={ic_low} v(xp.xdiv2.mn)={ic_high} v(xp.xdiv2.sp)={ic_high} v(xp.xdiv2.sn)={ic_low}
.ic v(xp.xdiv3.mp)={ic_low} v(xp.xdiv3.mn)={ic_high} v(xp.xdiv3.sp)={ic_high} v(xp.xdiv3.sn)={ic_low}
.ic v(xp.xdiv4.mp)={ic_low} v(xp.xdiv4.mn)={ic_high} v(xp.xdiv4.sp)={ic_high} v(xp.xdiv4.sn)={ic_low}
.ic v(xp.xdiv5.mp)={ic_high} v(xp.xdiv5.mn)={ic_low} v(xp.xdiv5.sp)={ic_low} v(xp.xdiv5.sn)={ic_high}
.ic v(xp.xdiv6.mp)={ic_high} v(xp.xdiv6.mn)={ic_low} v(xp.xdiv6.sp)={ic_high} v(xp.xdiv6.sn)={ic_low}

.control
set num_threads=1

* gate voltage checks of the lv devices, gate node against each terminal
set converters = ( xout64 xres0 xres1 xres2 )
set outputs = ( div64 res0 res1 res2 )
set lv_labels = ( )
set lv_gates = ( )
set lv_terms = ( )
let k = 0
foreach c $converters
  let k = k + 1
  set o = $outputs[$&k]
  set n = xp.{$c}
  set lv_labels = ( $lv_labels {$n}.xm1.gs {$n}.xm1.gd {$n}.xm1.gb )
  set lv_gates = ( $lv_gates {$n}.gn {$n}.gn {$n}.gn )
  set lv_terms = ( $lv_terms v({$n}.s) v({$n}.x) 0 )
  set lv_labels = ( $lv_labels {$n}.xm2.gs {$n}.xm2.gd {$n}.xm2.gb )
  set lv_gates = ( $lv_gates {$n}.gp {$n}.gp {$n}.gp )
  set lv_terms = ( $lv_terms v({$n}.s) v({$n}.y) 0 )
  set lv_labels = ( $lv_labels {$n}.xm3.gs {$n}.xm3.gd {$n}.xm3.gb )
  set lv_gates = ( $lv_gates {$n}.x {$n}.x {$n}.x )
  set lv_terms = ( $lv_terms v(vddd) v({$n}.x) v(vddd) )
  set lv_labels = ( $lv_labels {$n}.xm4.gs {$n}.xm4.gd {$n}.xm4.gb )
  set lv_gates = ( $lv_gates {$n}.x {$n}.x {$n}.x )
  set lv_terms = ( $lv_terms v(vddd) v({$n}.y) v(vddd) )
  set lv_labels = ( $lv_labels {$n}.xm5.gs {$n}.xm5.gd {$n}.xm5.gb )
  set lv_gates = ( $lv_gates {$n}.y {$n}.y {$n}.y )
  set lv_terms = ( $lv_terms 0 v($o) 0 )
  set lv_labels = ( $lv_labels {$n}.xm6.gs {$n}.xm6.gd {$n}.xm6.gb )
  set lv_gates = ( $lv_gates {$n}.y {$n}.y {$n}.y )
  set lv_terms = ( $lv_terms v(vddd) v($o) v(vddd) )
end
set lv_labels = ( $lv_labels xp.xfreeze.xmn1.gs xp.xfreeze.xmn1.gd xp.xfreeze.xmn1.gb )
set lv_gates = ( $lv_gates frz frz frz )
set lv_terms = ( $lv_terms 0 v(xp.xfreeze.inb) 0 )
set lv_labels = ( $lv_labels xp.xfreeze.xmp1.gs xp.xfreeze.xmp1.gd xp.xfreeze.xmp1.gb )
set lv_gates = ( $lv_gates frz frz frz )
set lv_terms = ( $lv_terms v(vddd) v(xp.xfreeze.inb) v(vddd) )
set lv_labels = ( $lv_labels xp.xfreeze.xms1.gs xp.xfreeze.xms1.gd xp.xfreeze.xms1.gb )
set lv_gates = ( $lv_gates xp.xfreeze.inb xp.xfreeze.inb xp.xfreeze.inb )
set lv_terms = ( $lv_terms 0 v(xp.xfreeze.sp) 0 )
set lv_labels = ( $lv_labels xp.xfreeze.xms2.gs xp.xfreeze.xms2.gd xp.xfreeze.xms2.gb )
set lv_gates = ( $lv_gates frz frz frz )
set lv_terms = ( $lv_terms 0 v(xp.xfreeze.sn) 0 )
let lv_count = 0
foreach label $lv_labels
  let lv_count = lv_count + 1
end
let lv_worst = vector(lv_count)*0

save vpre#branch vddd#branch vsp#branch sp sn frz vddd div64 res0 res1 res2
+ xp.ck0p xp.ck0n xp.q1p xp.q1n xp.q2p xp.q2n xp.q3p xp.q3n
+ xp.q4p xp.q4n xp.q5p xp.q5n xp.q6p xp.q6n
+ xp.xfreeze.inb xp.xfreeze.sp xp.xfreeze.sn
foreach c $converters
  save xp.{$c}.gp xp.{$c}.gn xp.{$c}.s xp.{$c}.x xp.{$c}.y
end

* tank load per side at 26 GHz
ac lin 1 26e9 26e9
let cin_ff = abs(imag(vsp#branch))/(2*pi*26e9*0.5)*1e15
echo "cin_ff = $&cin_ff"
destroy all

* Band centre and top of the range at 0.45 V per side with the freeze
* sequence, then the top and bottom at 0.25 V per side for the ratio alone.
set bands = ( nom top low_top low_bottom )
set frequencies = ( 26e9 31.6e9 31.6e9 22e9 )
set amplitudes = ( 0.45 0.45 0.25 0.25 )
let run = 0
foreach band $bands
  let run = run + 1
  set frequency = $frequencies[$&run]
  let fin = $frequency
  let t_run = 0.4e-9
  let t_ratio = t_run + 177/fin + 1e-9
  if run le 2
    set full = 1
    let t_freeze = t_ratio
    let t_stop = t_freeze + 4.8e-9
  else
    set full = 0
    let t_freeze = 1e-6
    let t_stop = t_ratio
  end
  alterparam fin=$frequency
  alterparam amp=$amplitudes[$&run]
  alterparam trun=$&t_run
  alterparam tfreeze=$&t_freeze
  reset
  tran 2p $&t_stop
  rusage time

  let half = vddd_v/2
  let t_release = t_run + 25e-12

  * division ratio over two periods of div64 after the first release
  let tr1 = -1
  let tr3 = -1
  meas tran tr1 when v(div64)=$&half rise=1 from=$&t_release
  meas tran tr3 when v(div64)=$&half rise=3 from=$&t_release
  let div_ratio = 0
  let f_div64_mhz = 0
  if (tr1 gt 0) and (tr3 gt tr1) and (tr3 lt t_freeze)
    let div_ratio = fin*(tr3 - tr1)/2
    let f_div64_mhz = 2/(tr3 - tr1)*1e-6
  end
  echo "div_ratio_$band = $&div_ratio"
  echo "f_div64_mhz_$band = $&f_div64_mhz"

  if $full
    let din = v(sp) - v(sn)
    let dck = v(xp.ck0p) - v(xp.ck0n)
    let d3 = v(xp.q3p) - v(xp.q3n)
    let state = (v(xp.q1p) gt v(xp.q1n)) + 2*(v(xp.q2p) gt v(xp.q2n)) + 4*(v(xp.q3p) gt v(xp.q3n))
    + + 8*(v(xp.q4p) gt v(xp.q4n)) + 16*(v(xp.q5p) gt v(xp.q5n)) + 32*(v(xp.q6p) gt v(xp.q6n))
    let cmos = (v(res0) gt half) + 2*(v(res1) gt half) + 4*(v(res2) gt half) + 8*(v(div64) gt half)

    * freeze edges at the prescaler pin
    meas tran t_run1 when v(frz)=$&half fall=1
    meas tran t_stop1 when v(frz)=$&half rise=1
    meas tran t_run2 when v(frz)=$&half fall=2
    meas tran t_stop2 when v(frz)=$&half rise=2

    * Input falling edges between the frz edges against clock edges that
    * reach the first stage in a window 0.5 ns wider at each end. Equal
    * latency at both frz edges gives a slip of 0 or 1. The counts are rounded
    * because mean times length leaves a residue that breaks the test mod 64.
    * A freeze edge can leave a runt clock pulse that crosses zero but cannot
    * toggle the first stage, so the count must lie between the pulses that
    * pass +0.1 V and the zero crossings.
    let npts = length(time)
    let tnext = time[1,npts-1]
    let infall = (din[0,npts-2] gt 0)*(din[1,npts-1] le 0)
    let ckfall = (dck[0,npts-2] gt 0)*(dck[1,npts-1] le 0)
    let ckpulse = (dck[0,npts-2] lt 0.1)*(dck[1,npts-1] ge 0.1)
    let in1 = (tnext gt t_run1)*(tnext lt t_stop1)
    let in2 = (tnext gt t_run2)*(tnext lt t_stop2)
    let wide1 = (tnext gt t_run1-0.5e-9)*(tnext lt t_stop1+0.5e-9)
    let wide2 = (tnext gt t_run2-0.5e-9)*(tnext lt t_stop2+0.5e-9)
    let n_in1 = floor(mean(infall*in1)*length(infall) + 0.5)
    let n_in2 = floor(mean(infall*in2)*length(infall) + 0.5)
    let n_ck1 = floor(mean(ckfall*wide1)*length(ckfall) + 0.5)
    let n_ck2 = floor(mean(ckfall*wide2)*length(ckfall) + 0.5)
    let n_full1 = floor(mean(ckpulse*wide1)*length(ckpulse) + 0.5)
    let n_full2 = floor(mean(ckpulse*wide2)*length(ckpulse) + 0.5)

    * counter state while frozen
    let t_0 = t_run - 0.1e-9
    let t_a = t_stop1 + 0.5e-9
    let t_b = t_run2 - 0.1e-9
    let t_e = t_stop - 0.1e-9
    meas tran s_start find state at=$&t_0
    meas tran s_hold1 find state at=$&t_a
    meas tran s_hold2 find state at=$&t_b
    meas tran s_end find state at=$&t_e
    meas tran r_hold find cmos at=$&t_b
    meas tran r_end find cmos at=$&t_e

    let e1 = s_hold1 - s_start - n_full1
    let e2 = s_end - s_hold2 - n_full2
    let extra1 = e1 - 64*floor(e1/64)
    let extra2 = e2 - 64*floor(e2/64)
    let chain_errors = (extra1 gt n_ck1 - n_full1) + (extra2 gt n_ck2 - n_full2)
    let hold_errors = s_hold2 ne s_hold1
    let freeze_slip = abs(n_ck1 - n_in1)
    if abs(n_ck2 - n_in2) gt freeze_slip
      let freeze_slip = abs(n_ck2 - n_in2)
    end
    let res_read_errors = (r_hold ne floor(s_hold2/4)) + (r_end ne floor(s_end/4))

    * residue after the second release, sampled just before each q3 edge
    * A chain that does not run leaves these measures without a crossing; the
    * sentinels then count as errors instead of reusing an old value. The
    * first 0.4 ns are skipped, because the first carry after a hold ripples
    * slowly and a state read in it is not valid.
    let t_c = t_run2 + 0.4e-9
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
        if (tq gt 0) and (tq lt t_stop2)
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

    * supply currents, running and frozen
    let t_i1 = t_run1 + 0.5e-9
    let t_i2 = t_stop1 - 0.1e-9
    let t_i3 = t_stop1 + 0.3e-9
    let t_i4 = t_run2 - 0.1e-9
    meas tran ipre_run avg i(vpre) from=$&t_i1 to=$&t_i2
    meas tran iddd_run avg i(vddd) from=$&t_i1 to=$&t_i2
    meas tran ipre_hold avg i(vpre) from=$&t_i3 to=$&t_i4
    meas tran iddd_hold avg i(vddd) from=$&t_i3 to=$&t_i4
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

  * Worst gate voltage of each lv device so far. A measure that does not
  * run leaves its sentinel of 99 V, which reads as a violation.
  let k = 0
  foreach label $lv_labels
    let k = k + 1
    set gate = $lv_gates[$&k]
    set term = $lv_terms[$&k]
    let lv_diff = 99 + 0*time
    let lv_diff = v($gate) - $term
    let lv_high = 99
    let lv_low = -99
    meas tran lv_high max lv_diff
    meas tran lv_low min lv_diff
    let lv_peak = abs(lv_high)
    if abs(lv_low) gt lv_peak
      let lv_peak = abs(lv_low)
    end
    let index = k - 1
    if lv_peak gt lv_worst[index]
      let lv_worst[index] = lv_peak
    end
  end
  destroy all
end

let k = 0
foreach label $lv_labels
  let index = k
  let peak = lv_worst[index]
  echo "lv_gate_v $label $&peak"
  let k = k + 1
end
.endc
.end
