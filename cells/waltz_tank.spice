* waltz-tank: VCO, output buffer and prescaler

.subckt waltz_tank vcc vpre vddd en vtune bank_on0 bank_on1 bank_on2 bank_on3 bank_on4
+ bank_on5 bank_on6 bank_on7 bank_on8 bank_on9 bank_on10 bank_on11 bank_on12 bank_on13 bank_on14
+ bank_off0 bank_off1 bank_off2 bank_off3 bank_off4 bank_off5 bank_off6 bank_off7 bank_off8 bank_off9 bank_off10 bank_off11 bank_off12 bank_off13 bank_off14
+ park0 park1 park2 park3 parkb0 parkb1 parkb2 parkb3 frz outp outn div64 res0 res1 res2 gnd

* tank and core; the coil is 36.8 pH a side against 38 pH before the core,
* varactor and bank were drawn, whose wiring adds about 60 fF to each emitter
* and 18 fF to each base
xcoil bp bn vbias coil_tank lhalf=36.8p
xcore vcc bp bn emp emn gnd vco_core
xemit emp emn tail coil_emit
xtail vcc en tail vbias park0 park1 park2 park3 parkb0 parkb1 parkb2 parkb3 gnd vco_tail
xvarbias vcc gnd vgh vgl vpark var_bias
xvar emp emn vtune vgh vgl vpark park0 park1 park2 park3 parkb0 parkb1 parkb2 parkb3 vddd gnd varactor
xbank emp emn bank_on0 bank_on1 bank_on2 bank_on3 bank_on4 bank_on5 bank_on6 bank_on7
+ bank_on8 bank_on9 bank_on10 bank_on11 bank_on12 bank_on13 bank_on14
+ bank_off0 bank_off1 bank_off2 bank_off3 bank_off4 bank_off5 bank_off6 bank_off7 bank_off8 bank_off9 bank_off10 bank_off11 bank_off12 bank_off13 bank_off14 gnd cap_bank

* loads on the tank
xbuffer vcc bp bn outp outn gnd out_buffer
xprescaler vpre vddd bp bn frz div64 res0 res1 res2 gnd prescaler

.ends waltz_tank
