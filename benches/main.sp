* main: the whole circuit calibrates itself to 26.0 GHz with vtune held at 0.75 V

.include ../cells/waltz_tank.spice
.include ../cells/prescaler.spice

.param vdd=1.5 vpre=2.5 vddd=1.2

* timeline: reset and start at 1 ns, the first window at 42 ns, done at 342 ns.
* vtune then steps to 0.3 and 1.2 V, and each frequency is read over 40 periods
* from 4 ns after its step, once the picked band's tail segment, the tuning node
* and the varactor's gate bias have settled.
.param tlow=342.5n thigh=348.5n

* supplies, one source a rail for the power figure
vcc vcc 0 {vdd}
vpre vpre 0 {vpre}
vddd vddd 0 {vddd}

* enable, and vtune through 100 ohm, as the loop filter's shunt capacitor would
* drive it: 0.75 V, then 0.3 and 1.2 V in the picked band
ven ensrc 0 {vddd}
ren ensrc en 200
vtn tunesrc 0 pwl(0 0.75 {tlow} 0.75 {tlow+100.31p} 0.3 {thigh} 0.3 {thigh+100.31p} 1.2)
rtn tunesrc vtune 100

* 100 MHz reference, reset and start with real edges. Every edge time and
* every gap between two of them is off the grid of the 2 ps maximum step (see
* the bridges below).
vclk clksrc 0 pulse(0 {vddd} 2n 50.13p 50.13p 4.94913n 10n)
rclk clksrc clk_ref 50
vrst rstsrc 0 pwl(0 0 1n 0 1.0513n {vddd})
rrst rstsrc rst_n 200
vstart startsrc 0 pwl(0 0 1n 0 1.0513n {vddd})
rstart startsrc start 200
vlong long 0 0
vhigh tie_high 0 {vddd}
vlow tie_low 0 0

* calibration logic in d_cosim; target 260 = 00100000100
abridge_in [clk_ref rst_n start long
+ tie_low tie_low tie_high tie_low tie_low tie_low tie_low tie_low tie_high tie_low tie_low
+ div64 div64 res2 res1 res0]
+ [d_clk_ref d_rst_n d_start d_long
+ d_target10 d_target9 d_target8 d_target7 d_target6 d_target5 d_target4 d_target3 d_target2
+ d_target1 d_target0 d_div64 d_res3 d_res2 d_res1 d_res0] to_logic
* The bridge and cosim delays are kept off the grid of the 2 ps maximum step.
* Where two breakpoints are a whole number of steps apart with no other between
* them (a clock edge 4.95 ns after the last, the end of a 50 ps output ramp),
* a run of maximum steps ends a few ulps short of the second, and the step of
* about 1e-21 s left to it cannot be solved ('timestep too small').
.model to_logic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=20.29p fall_delay=20.29p

acal [d_clk_ref d_rst_n d_start d_long
+ d_target10 d_target9 d_target8 d_target7 d_target6 d_target5 d_target4 d_target3 d_target2
+ d_target1 d_target0 d_div64 d_res3 d_res2 d_res1 d_res0]
+ [d_band3 d_band2 d_band1 d_band0
+ d_bank14 d_bank13 d_bank12 d_bank11 d_bank10 d_bank9 d_bank8 d_bank7 d_bank6 d_bank5 d_bank4 d_bank3 d_bank2 d_bank1 d_bank0
+ d_trim3 d_trim2 d_trim1 d_trim0 d_frz d_done
+ d_bankoff14 d_bankoff13 d_bankoff12 d_bankoff11 d_bankoff10 d_bankoff9 d_bankoff8 d_bankoff7 d_bankoff6 d_bankoff5 d_bankoff4 d_bankoff3 d_bankoff2 d_bankoff1 d_bankoff0 d_tune3 d_tune2 d_tune1 d_tune0] waltz_cal
.model waltz_cal d_cosim simulation="$ROOT/build/cosim/waltz_cal_cosim.so" delay=100.37p

abridge_out [d_band3 d_band2 d_band1 d_band0
+ d_bank14 d_bank13 d_bank12 d_bank11 d_bank10 d_bank9 d_bank8 d_bank7 d_bank6 d_bank5 d_bank4 d_bank3 d_bank2 d_bank1 d_bank0
+ d_trim3 d_trim2 d_trim1 d_trim0 d_frz d_done
+ d_bankoff14 d_bankoff13 d_bankoff12 d_bankoff11 d_bankoff10 d_bankoff9 d_bankoff8 d_bankoff7 d_bankoff6 d_bankoff5 d_bankoff4 d_bankoff3 d_bankoff2 d_bankoff1 d_bankoff0 d_tune3 d_tune2 d_tune1 d_tune0]
+ [band3 band2 band1 band0
+ dbank_on14 dbank_on13 dbank_on12 dbank_on11 dbank_on10 dbank_on9 dbank_on8 dbank_on7 dbank_on6 dbank_on5 dbank_on4 dbank_on3 dbank_on2 dbank_on1 dbank_on0
+ dpark3 dpark2 dpark1 dpark0 dfrz done
+ dbank_off14 dbank_off13 dbank_off12 dbank_off11 dbank_off10 dbank_off9 dbank_off8 dbank_off7 dbank_off6 dbank_off5 dbank_off4 dbank_off3 dbank_off2 dbank_off1 dbank_off0
+ dparkb3 dparkb2 dparkb1 dparkb0] to_vddd
* The ramps are 50.17 ps, off the step grid for the same reason.
.model to_vddd dac_bridge out_low=0 out_high={vddd} t_rise=50.17p t_fall=50.17p

* the logic's drivers and wiring to the circuit's pins, as in the VCO fixture
rbank_on14 dbank_on14 bank_on14 200
rbank_on13 dbank_on13 bank_on13 200
rbank_on12 dbank_on12 bank_on12 200
rbank_on11 dbank_on11 bank_on11 200
rbank_on10 dbank_on10 bank_on10 200
rbank_on9 dbank_on9 bank_on9 200
rbank_on8 dbank_on8 bank_on8 200
rbank_on7 dbank_on7 bank_on7 200
rbank_on6 dbank_on6 bank_on6 200
rbank_on5 dbank_on5 bank_on5 200
rbank_on4 dbank_on4 bank_on4 200
rbank_on3 dbank_on3 bank_on3 200
rbank_on2 dbank_on2 bank_on2 200
rbank_on1 dbank_on1 bank_on1 200
rbank_on0 dbank_on0 bank_on0 200
rpark3 dpark3 park3 200
rpark2 dpark2 park2 200
rpark1 dpark1 park1 200
rpark0 dpark0 park0 200
rfrz dfrz frz 200
rbank_off14 dbank_off14 bank_off14 200
rbank_off13 dbank_off13 bank_off13 200
rbank_off12 dbank_off12 bank_off12 200
rbank_off11 dbank_off11 bank_off11 200
rbank_off10 dbank_off10 bank_off10 200
rbank_off9 dbank_off9 bank_off9 200
rbank_off8 dbank_off8 bank_off8 200
rbank_off7 dbank_off7 bank_off7 200
rbank_off6 dbank_off6 bank_off6 200
rbank_off5 dbank_off5 bank_off5 200
rbank_off4 dbank_off4 bank_off4 200
rbank_off3 dbank_off3 bank_off3 200
rbank_off2 dbank_off2 bank_off2 200
rbank_off1 dbank_off1 bank_off1 200
rbank_off0 dbank_off0 bank_off0 200
rparkb3 dparkb3 parkb3 200
rparkb2 dparkb2 parkb2 200
rparkb1 dparkb1 parkb1 200
rparkb0 dparkb0 parkb0 200

* the circuit
xdut vcc vpre vddd en vtune bank_on0 bank_on1 bank_on2 bank_on3 bank_on4 bank_on5 bank_on6 bank_on7 bank_on8 bank_on9 bank_on10 bank_on11 bank_on12 bank_on13 bank_on14
+ bank_off0 bank_off1 bank_off2 bank_off3 bank_off4 bank_off5 bank_off6 bank_off7 bank_off8 bank_off9 bank_off10 bank_off11 bank_off12 bank_off13 bank_off14
+ park0 park1 park2 park3 parkb0 parkb1 parkb2 parkb3 frz outp outn div64 res0 res1 res2 0 waltz_tank
rlp outp 0 50
rln outn 0 50

* flip-flop input loads of the logic on the prescaler outputs; div64 clocks the
* wrap counter and is also the residue's top bit
cdiv64 div64 0 8f
cres2 res2 0 3f
cres1 res1 0 3f
cres0 res0 0 3f

* defined start: latches of the chain, and a small kick on the tank
.ic v(xdut.xprescaler.xdiv1.mp)=2.1 v(xdut.xprescaler.xdiv1.mn)=2.4 v(xdut.xprescaler.xdiv1.sp)=2.1 v(xdut.xprescaler.xdiv1.sn)=2.4
.ic v(xdut.xprescaler.xdiv2.mp)=2.1 v(xdut.xprescaler.xdiv2.mn)=2.4 v(xdut.xprescaler.xdiv2.sp)=2.1 v(xdut.xprescaler.xdiv2.sn)=2.4
.ic v(xdut.xprescaler.xdiv3.mp)=2.1 v(xdut.xprescaler.xdiv3.mn)=2.4 v(xdut.xprescaler.xdiv3.sp)=2.1 v(xdut.xprescaler.xdiv3.sn)=2.4
.ic v(xdut.xprescaler.xdiv4.mp)=2.1 v(xdut.xprescaler.xdiv4.mn)=2.4 v(xdut.xprescaler.xdiv4.sp)=2.1 v(xdut.xprescaler.xdiv4.sn)=2.4
.ic v(xdut.xprescaler.xdiv5.mp)=2.1 v(xdut.xprescaler.xdiv5.mn)=2.4 v(xdut.xprescaler.xdiv5.sp)=2.1 v(xdut.xprescaler.xdiv5.sn)=2.4
.ic v(xdut.xprescaler.xdiv6.mp)=2.1 v(xdut.xprescaler.xdiv6.mn)=2.4 v(xdut.xprescaler.xdiv6.sp)=2.1 v(xdut.xprescaler.xdiv6.sn)=2.4
.ic v(xdut.bp)=1.45 v(xdut.bn)=1.35

.control
set num_threads=1
save xdut.bp xdut.bn done frz band3 band2 band1 band0 vcc vpre vddd vcc#branch vpre#branch vddd#branch start
+ bank_on0 bank_on1 bank_on2 bank_on3 bank_on4 bank_on5 bank_on6 bank_on7 bank_on8 bank_on9 bank_on10 bank_on11 bank_on12 bank_on13 bank_on14
+ bank_off0 bank_off1 bank_off2 bank_off3 bank_off4 bank_off5 bank_off6 bank_off7 bank_off8 bank_off9 bank_off10 bank_off11 bank_off12 bank_off13 bank_off14
+ park0 park1 park2 park3 parkb0 parkb1 parkb2 parkb3
* Trapezoidal at a 2 ps step. On 20 ns of this bench at tt it read the VCO
* 1.04 % below trapezoidal at 0.5 ps, the same as Gear order 2 at 1 ps, in 61 %
* of the CPU; the five corners then picked the same bands, and the hold margin
* moved by -12 to +6 MHz. The frequencies below carry that bias: the calibration
* counts the same simulated VCO, so band and margin are read against it.
* ngspice lowers trtol to 1 for the whole circuit once it holds an XSPICE
* device. Ours are the bridges and the cosim, which have no truncation error, so
* the default of 7 is put back. On 15 ns at highf_cold that cut the CPU by a
* quarter and moved the VCO by 0.03 %; over a whole run it saved little.
set xtrtol=7
option method=trap reltol=1e-3 klu
tran 2p 354.5n 0 2p

let vd = v(xdut.bp) - v(xdut.bn)
meas tran done_at when v(done)=0.6 rise=1
meas tran start_at when v(start)=0.6 rise=1
meas tran b3 find v(band3) at=344n
meas tran b2 find v(band2) at=344n
meas tran b1 find v(band1) at=344n
meas tran b0 find v(band0) at=344n

* The lines that reach the circuit agree with the band bits: band lines of bank_on
* high, the rest of bank_off high, and each park bit opposite its complement.
let on_lines = (v(bank_on0) gt 0.6) + (v(bank_on1) gt 0.6) + (v(bank_on2) gt 0.6) + (v(bank_on3) gt 0.6) + (v(bank_on4) gt 0.6)
let on_lines = on_lines + (v(bank_on5) gt 0.6) + (v(bank_on6) gt 0.6) + (v(bank_on7) gt 0.6) + (v(bank_on8) gt 0.6) + (v(bank_on9) gt 0.6)
let on_lines = on_lines + (v(bank_on10) gt 0.6) + (v(bank_on11) gt 0.6) + (v(bank_on12) gt 0.6) + (v(bank_on13) gt 0.6) + (v(bank_on14) gt 0.6)
let off_lines = (v(bank_off0) gt 0.6) + (v(bank_off1) gt 0.6) + (v(bank_off2) gt 0.6) + (v(bank_off3) gt 0.6) + (v(bank_off4) gt 0.6)
let off_lines = off_lines + (v(bank_off5) gt 0.6) + (v(bank_off6) gt 0.6) + (v(bank_off7) gt 0.6) + (v(bank_off8) gt 0.6) + (v(bank_off9) gt 0.6)
let off_lines = off_lines + (v(bank_off10) gt 0.6) + (v(bank_off11) gt 0.6) + (v(bank_off12) gt 0.6) + (v(bank_off13) gt 0.6) + (v(bank_off14) gt 0.6)
let park_lines = (v(park0) gt 0.6) + (v(park1) gt 0.6) + (v(park2) gt 0.6) + (v(park3) gt 0.6)
let parkb_lines = (v(parkb0) gt 0.6) + (v(parkb1) gt 0.6) + (v(parkb2) gt 0.6) + (v(parkb3) gt 0.6)
meas tran n_on find on_lines at=344n
meas tran n_off find off_lines at=344n
meas tran n_park find park_lines at=344n
meas tran n_parkb find parkb_lines at=344n
meas tran tlow1 when vd=0 rise=1 td=346.5n
meas tran tlow2 when vd=0 rise=41 td=346.5n
meas tran thigh1 when vd=0 rise=1 td=352.5n
meas tran thigh2 when vd=0 rise=41 td=352.5n
let supply_power = -(v(vcc)*vcc#branch + v(vpre)*vpre#branch + v(vddd)*vddd#branch)
meas tran power avg supply_power from=30n to=330n

* The picked band is read about 2 ns after done; a later done leaves no figure.
if done_at gt 343n
  echo "main: calibration not done by 343 ns"
  quit 1
end

let half = 0.6
let band_picked = 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
if (n_on ne band_picked) or (n_off ne 15 - band_picked) or (n_park + n_parkb ne 4)
  echo "main: logic lines disagree with band $&band_picked: $&n_on bank_on, $&n_off bank_off, $&n_park park, $&n_parkb parkb"
  quit 1
end
let f_low_ghz = 40/(tlow2-tlow1)/1e9
let f_high_ghz = 40/(thigh2-thigh1)/1e9
let below = 26.0 - f_low_ghz
let above = f_high_ghz - 26.0
let hold_margin_mhz = 1000*(below*(below le above) + above*(above lt below))
let power_mw = 1000*power
let cal_time_ns = (done_at - start_at)*1e9
print band_picked f_low_ghz f_high_ghz hold_margin_mhz power_mw cal_time_ns
rusage all
.endc

.end
