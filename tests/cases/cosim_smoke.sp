waltz_cal in d_cosim, one calibration against a stand-in prescaler counter

.param vddd=1.2

* Reference, reset and start
* rst_n must stay low over a rising edge of clk_ref, because Verilator starts with rst_n
* already low and applies the asynchronous reset at the next clock edge.
vclk clk_src 0 pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
rclk clk_src clk_ref 50
cclk clk_ref 0 5f
vrst rst_n 0 pwl(0 0 20n 0 20.05n {vddd})
vstart start 0 pwl(0 0 60n 0 60.05n {vddd})
vlong long 0 0
vhigh tie_high 0 {vddd}
vlow tie_low 0 0

* Logic inputs, target 260 = 00100000100
abridge_in [clk_ref rst_n start long
+ tie_low tie_low tie_high tie_low tie_low tie_low tie_low tie_low tie_high tie_low tie_low
+ div64 res3 res2 res1 res0]
+ [d_clk_ref d_rst_n d_start d_long
+ d_target10 d_target9 d_target8 d_target7 d_target6 d_target5 d_target4 d_target3 d_target2
+ d_target1 d_target0 d_div64 d_res3 d_res2 d_res1 d_res0] to_logic
.model to_logic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=20p fall_delay=20p

* Calibration logic
acal [d_clk_ref d_rst_n d_start d_long
+ d_target10 d_target9 d_target8 d_target7 d_target6 d_target5 d_target4 d_target3 d_target2
+ d_target1 d_target0 d_div64 d_res3 d_res2 d_res1 d_res0]
+ [d_band3 d_band2 d_band1 d_band0
+ d_bank14 d_bank13 d_bank12 d_bank11 d_bank10 d_bank9 d_bank8 d_bank7 d_bank6 d_bank5 d_bank4
+ d_bank3 d_bank2 d_bank1 d_bank0 d_trim3 d_trim2 d_trim1 d_trim0 d_frz d_done
+ d_bankoff14 d_bankoff13 d_bankoff12 d_bankoff11 d_bankoff10 d_bankoff9 d_bankoff8 d_bankoff7 d_bankoff6 d_bankoff5 d_bankoff4 d_bankoff3 d_bankoff2 d_bankoff1 d_bankoff0 d_tune3 d_tune2 d_tune1 d_tune0] waltz_cal
.model waltz_cal d_cosim simulation="$ROOT/build/cosim/waltz_cal_cosim.so" delay=100p

* Logic outputs
abridge_out [d_band3 d_band2 d_band1 d_band0
+ d_bank14 d_bank13 d_bank12 d_bank11 d_bank10 d_bank9 d_bank8 d_bank7 d_bank6 d_bank5 d_bank4
+ d_bank3 d_bank2 d_bank1 d_bank0 d_trim3 d_trim2 d_trim1 d_trim0 d_frz d_done]
+ [band3 band2 band1 band0
+ bank14 bank13 bank12 bank11 bank10 bank9 bank8 bank7 bank6 bank5 bank4
+ bank3 bank2 bank1 bank0 trim3 trim2 trim1 trim0 frz done] to_vddd
.model to_vddd dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p
cfrz frz 0 5f

* The second output vector, in its own bridge: bank_off and trim_tune, which the
* circuit takes as the complements of bank_on and trim_park
abridge_bar [d_bankoff14 d_bankoff13 d_bankoff12 d_bankoff11 d_bankoff10 d_bankoff9 d_bankoff8
+ d_bankoff7 d_bankoff6 d_bankoff5 d_bankoff4 d_bankoff3 d_bankoff2 d_bankoff1 d_bankoff0
+ d_tune3 d_tune2 d_tune1 d_tune0]
+ [bank_off14 bank_off13 bank_off12 bank_off11 bank_off10 bank_off9 bank_off8
+ bank_off7 bank_off6 bank_off5 bank_off4 bank_off3 bank_off2 bank_off1 bank_off0
+ tune3 tune2 tune1 tune0] to_vddd
roff14 bank_off14 voff 16k
roff13 bank_off13 voff 16k
roff12 bank_off12 voff 16k
roff11 bank_off11 voff 16k
roff10 bank_off10 voff 16k
roff9 bank_off9 voff 16k
roff8 bank_off8 voff 16k
roff7 bank_off7 voff 16k
roff6 bank_off6 voff 16k
roff5 bank_off5 voff 16k
roff4 bank_off4 voff 16k
roff3 bank_off3 voff 16k
roff2 bank_off2 voff 16k
roff1 bank_off1 voff 16k
roff0 bank_off0 voff 16k
rgroundoff voff 0 16k

* Stand-in prescaler
* The bank code sets vctl to vddd * band / 16, and the oscillator runs at VCO/4 for a VCO of
* 29.0 GHz - 0.44 GHz * band, so 26.0 GHz (260 counts) falls nearest band 7 (259.2 counts).
* Band 7 differs from the reset band, so reaching it shows that the counts steered the search.
rsum14 bank14 vctl 16k
rsum13 bank13 vctl 16k
rsum12 bank12 vctl 16k
rsum11 bank11 vctl 16k
rsum10 bank10 vctl 16k
rsum9 bank9 vctl 16k
rsum8 bank8 vctl 16k
rsum7 bank7 vctl 16k
rsum6 bank6 vctl 16k
rsum5 bank5 vctl 16k
rsum4 bank4 vctl 16k
rsum3 bank3 vctl 16k
rsum2 bank2 vctl 16k
rsum1 bank1 vctl 16k
rsum0 bank0 vctl 16k
rground vctl 0 16k

aosc vctl s_vco4 vco4
.model vco4 d_osc cntl_array=[0 {15*vddd/16}] freq_array=[7.25e9 5.60e9] rise_delay=5p fall_delay=5p

* Freeze gate and 4-bit ripple count up, each stage toggling on the fall of the one before
abridge_frz [frz] [s_frz] to_logic
agate [s_vco4 ~s_frz] s_clock freeze_gate
.model freeze_gate d_and rise_delay=10p fall_delay=10p
aone s_one logic_one
.model logic_one d_pullup
astage1 s_one s_clock null null s_q3 s_q3n stage
astage2 s_one s_q3n null null s_q4 s_q4n stage
astage3 s_one s_q4n null null s_q5 s_q5n stage
astage4 s_one s_q5n null null s_q6 s_q6n stage
.model stage d_tff clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=10p fall_delay=10p
abridge_count [s_q6 s_q6 s_q5 s_q4 s_q3] [div64 res3 res2 res1 res0] to_vddd
cdiv64 div64 0 5f
cres3 res3 0 5f
cres2 res2 0 5f
cres1 res1 0 5f
cres0 res0 0 5f

.control
set num_threads=1
save clk_ref start frz done band3 band2 band1 band0 bank0 bank7 bank8 vctl tie_high
+ voff trim3 trim0 tune3 tune0
tran 10p 450n

* Sentinels show a measure that did not run.
let supply = -1
let done_level = -1
let band3_level = -1
let band2_level = -1
let band1_level = -1
let band0_level = -1
let vctl_level = -1
let voff_level = -1
let trim3_level = -1
let trim0_level = -1
let tune3_level = -1
let tune0_level = -1
let opened_at = -1
let done_at = -1
meas tran supply find v(tie_high) at=440n
meas tran done_level find v(done) at=440n
meas tran band3_level find v(band3) at=440n
meas tran band2_level find v(band2) at=440n
meas tran band1_level find v(band1) at=440n
meas tran band0_level find v(band0) at=440n
meas tran vctl_level find v(vctl) at=440n
meas tran voff_level find v(voff) at=440n
meas tran trim3_level find v(trim3) at=440n
meas tran trim0_level find v(trim0) at=440n
meas tran tune3_level find v(tune3) at=440n
meas tran tune0_level find v(tune0) at=440n
meas tran opened_at when v(frz)=0.6 fall=1 td=60n
meas tran done_at when v(done)=0.6 rise=1

let levels = supply gt 0 and done_level ge 0 and band3_level ge 0 and band2_level ge 0
let levels = levels and band1_level ge 0 and band0_level ge 0 and vctl_level ge 0
let levels = levels and voff_level ge 0 and trim3_level ge 0 and trim0_level ge 0
let levels = levels and tune3_level ge 0 and tune0_level ge 0
if levels
  let half = supply / 2
  let done_bit = done_level gt half
  let band = 8 * (band3_level gt half) + 4 * (band2_level gt half) + 2 * (band1_level gt half) + (band0_level gt half)
  let bank_band = 16 * vctl_level / supply
  echo "done = $&done_bit"
  echo "band = $&band"
  echo "bank_band = $&bank_band"

  * The band bits and the bank lines come from the top and the middle of the
  * first output vector, so their agreement shows that vector in order.
  let band_matches_bank = abs(band - bank_band) lt 0.5
  echo "band_matches_bank = $&band_matches_bank"

  * The second vector holds the complements: 15 - band bank_off lines high, and
  * each trim_tune bit the opposite of its trim_park bit (band 7 parks three sections).
  let off_band = 16 * voff_level / supply
  let off_complements = abs(off_band - (15 - band)) lt 0.5
  let tune_complements = ((trim3_level gt half) ne (tune3_level gt half)) and ((trim0_level gt half) ne (tune0_level gt half))
  let bar_complements = off_complements and tune_complements
  echo "off_band = $&off_band"
  echo "bar_complements = $&bar_complements"
else
  echo "cosim_smoke: output levels were not measured"
end
if opened_at gt 0 and done_at gt 0
  let window_to_done_ns = (done_at - opened_at) * 1e9
  let start_to_done_ns = (done_at - 60n) * 1e9
  echo "window_to_done_ns = $&window_to_done_ns"
  echo "start_to_done_ns = $&start_to_done_ns"
else
  echo "cosim_smoke: no window or no done"
end
.endc
.end
