* low_band_output: band 3 at vtune 1.2 V, the whole circuit into 50 ohm a side

.include ../cells/waltz_tank.spice
.include ../cells/prescaler.spice

.param vt=1.2 tend=8n
.csparam tend_s={tend}

* supplies
vcc vcc 0 {vdd}
vpre vpre 0 {vpre}
vddd vddd 0 {vddd}

* enable and vtune through their source impedances, as in the main bench
ven ensrc 0 {vddd}
ren ensrc en 200
vtn tunesrc 0 {vt}
rtn tunesrc vtune 100
vfrz frzsrc 0 0
rfrz frzsrc frz 200

* band 3 as the logic decodes it: three bank units in, every trim parked
vhigh codehigh 0 {vddd}
vlow codelow 0 0
rbank_on0 codehigh bank_on0 200
rbank_on1 codehigh bank_on1 200
rbank_on2 codehigh bank_on2 200
rbank_on3 codelow bank_on3 200
rbank_on4 codelow bank_on4 200
rbank_on5 codelow bank_on5 200
rbank_on6 codelow bank_on6 200
rbank_on7 codelow bank_on7 200
rbank_on8 codelow bank_on8 200
rbank_on9 codelow bank_on9 200
rbank_on10 codelow bank_on10 200
rbank_on11 codelow bank_on11 200
rbank_on12 codelow bank_on12 200
rbank_on13 codelow bank_on13 200
rbank_on14 codelow bank_on14 200
rbank_off0 codelow bank_off0 200
rbank_off1 codelow bank_off1 200
rbank_off2 codelow bank_off2 200
rbank_off3 codehigh bank_off3 200
rbank_off4 codehigh bank_off4 200
rbank_off5 codehigh bank_off5 200
rbank_off6 codehigh bank_off6 200
rbank_off7 codehigh bank_off7 200
rbank_off8 codehigh bank_off8 200
rbank_off9 codehigh bank_off9 200
rbank_off10 codehigh bank_off10 200
rbank_off11 codehigh bank_off11 200
rbank_off12 codehigh bank_off12 200
rbank_off13 codehigh bank_off13 200
rbank_off14 codehigh bank_off14 200
rpark0 codehigh park0 200
rpark1 codehigh park1 200
rpark2 codehigh park2 200
rpark3 codehigh park3 200
rparkb0 codelow parkb0 200
rparkb1 codelow parkb1 200
rparkb2 codelow parkb2 200
rparkb3 codelow parkb3 200

* the circuit
xdut vcc vpre vddd en vtune bank_on0 bank_on1 bank_on2 bank_on3 bank_on4 bank_on5 bank_on6 bank_on7 bank_on8 bank_on9 bank_on10 bank_on11 bank_on12 bank_on13 bank_on14
+ bank_off0 bank_off1 bank_off2 bank_off3 bank_off4 bank_off5 bank_off6 bank_off7 bank_off8 bank_off9 bank_off10 bank_off11 bank_off12 bank_off13 bank_off14
+ park0 park1 park2 park3 parkb0 parkb1 parkb2 parkb3 frz outp outn div64 res0 res1 res2 0 waltz_tank
rlp outp 0 50
rln outn 0 50

* flip-flop input loads of the logic, as in the main bench
cdiv64 div64 0 8f
cres2 res2 0 3f
cres1 res1 0 3f
cres0 res0 0 3f

* The latches start from the operating point and the tank drives the chain
* within the first ns. An .ic on their loads failed the operating point at some
* crossings.

* start kick into the tank, as in the tune bench
itk xdut.bn xdut.bp dc 0 pulse(0 6m 20p 10p 10p 20p)

.control
set num_threads=1
save xdut.bp xdut.bn outp outn
option method=trap reltol=1e-3 klu
tran 1p $&tend_s 0 1p
rusage time

* Read over the last two ns, one ns at a time. The kick starts the tank near
* its swing, which then creeps for some 5 ns at the weakest corners, so the
* point counts only if frequency and swing agree between the two halves.
let vd = v(xdut.bp) - v(xdut.bn)
let b0 = tend_s - 2n
let b1 = tend_s - 1n
let ta1 = -1
let ta20 = -1
let tb1 = -1
let tb20 = -1
let vda = -1
let vdb = -1
let outp_pp = -1
let outn_pp = -1
meas tran ta1 when vd=0 rise=1 from=$&b0
meas tran ta20 when vd=0 rise=20 from=$&b0
meas tran tb1 when vd=0 rise=1 from=$&b1
meas tran tb20 when vd=0 rise=20 from=$&b1
meas tran vda pp vd from=$&b0 to=$&b1
meas tran vdb pp vd from=$&b1 to=$&tend_s
meas tran outp_pp pp v(outp) from=$&b1 to=$&tend_s
meas tran outn_pp pp v(outn) from=$&b1 to=$&tend_s

if (ta1 gt 0) and (ta20 gt ta1) and (tb1 gt 0) and (tb20 gt tb1) and (vdb gt 0.05) and (outp_pp gt 0) and (outn_pp gt 0)
  let fa = 19/(ta20-ta1)
  let fosc = 19/(tb20-tb1)
  if (abs(fa-fosc) lt 25e6) and (abs(vda-vdb) lt 0.03*vdb)
    * peak of each side into 50 ohm, as the tune bench's post step reads it
    let pout_min_dbm = 10*log10((min(outp_pp, outn_pp)/2)^2/(2*50)/1e-3)
    let tank_swing_v = vdb/4
    let f_ghz = fosc/1e9
    echo "pout_min_dbm = $&pout_min_dbm"
    echo "tank_swing_v = $&tank_swing_v"
    echo "f_ghz = $&f_ghz"
  else
    echo "low_band_output: not settled ($&fa and $&fosc Hz, $&vda and $&vdb V pp)"
  end
else
  echo "low_band_output: no oscillation to read"
end
.endc

.end
