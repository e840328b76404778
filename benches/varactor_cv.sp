* varactor_cv: capacitance across the emitters at the ends of the tuning range, every section on vtune

.include "$ROOT/cells/var_bias.spice"

.param vt=0.3

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vep ep 0 dc 0.5 ac 0.5
ven en 0 dc 0.5 ac 0.5 180
vtune vtune 0 {vt}

* no section parked: park low, its complement high
vpark0 park 0 0
vparkb0 parkb vddd 0

xbias vcc 0 vgh vgl vpark var_bias
xvar ep en vtune vgh vgl vpark park park park park parkb parkb parkb parkb vddd 0 varactor

.control
set num_threads=1

* figures live in the const plot, so that they outlast each analysis
setplot const
let c_low_ff = 0
let c_high_ff = 0
let q_low = 0
let q_high = 0

ac lin 1 26e9 26e9
let c_low_ff[0] = -1e15*imag(i(vep))/(2*pi*26e9)
let q_low[0] = imag(i(vep))/real(i(vep))
destroy
alterparam vt=1.2
reset
ac lin 1 26e9 26e9
let c_high_ff[0] = -1e15*imag(i(vep))/(2*pi*26e9)
let q_high[0] = imag(i(vep))/real(i(vep))
destroy

let cv_ratio = c_low_ff/c_high_ff
echo "c_low_ff = $&c_low_ff"
echo "c_high_ff = $&c_high_ff"
echo "q_low = $&q_low"
echo "q_high = $&q_high"
echo "cv_ratio = $&cv_ratio"
.endc

.end
