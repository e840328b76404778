* core_alone: differential conductance of the core with band 15's emitter load

* bases held by sources at the coil's centre-tap level, 1 V differential AC;
* the tail pulls 30 mA through the emitter coils, as at band 15
vcc vcc 0 {vdd}
vbp bp 0 dc {vdd*10/11} ac 0.5
vbn bn 0 dc {vdd*10/11} ac 0.5 180
xcore vcc bp bn ep en 0 vco_core
xemit ep en tail coil_emit
itail tail 0 30m

* varactor and bank at band 15, vtune 0.3 V: about 1.2 pF across the emitters
xce ep en cap_cmim w=28u l=28u

.control
set num_threads=1
op
let pair_current_ma = -1e3*i(vcc)
echo "pair_current_ma = $&pair_current_ma"

* differential admittance into the bases at band 15's resonance
ac lin 1 22.5e9 22.5e9
let y = -i(vbp)/(v(bp)-v(bn))
let g_neg_ms = -1000*real(y)
let c_in_ff = 1e15*imag(y)/(2*pi*22.5e9)
echo "g_neg_ms = $&g_neg_ms"
echo "c_in_ff = $&c_in_ff"
.endc

.end
