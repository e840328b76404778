* bank_balance: capacitance of each side of the bank to ground at every code

.param code=0 side=1

vddd vddd 0 {vddd}

* one side driven, the other held at AC ground
vep ep 0 dc 0.5 ac {side}
ven en 0 dc 0.5 ac {1-side}

* thermometer code: units below the code on
vb0 on0 0 {vddd*(code>0)}
vc0 off0 0 {vddd*(code<=0)}
vb1 on1 0 {vddd*(code>1)}
vc1 off1 0 {vddd*(code<=1)}
vb2 on2 0 {vddd*(code>2)}
vc2 off2 0 {vddd*(code<=2)}
vb3 on3 0 {vddd*(code>3)}
vc3 off3 0 {vddd*(code<=3)}
vb4 on4 0 {vddd*(code>4)}
vc4 off4 0 {vddd*(code<=4)}
vb5 on5 0 {vddd*(code>5)}
vc5 off5 0 {vddd*(code<=5)}
vb6 on6 0 {vddd*(code>6)}
vc6 off6 0 {vddd*(code<=6)}
vb7 on7 0 {vddd*(code>7)}
vc7 off7 0 {vddd*(code<=7)}
vb8 on8 0 {vddd*(code>8)}
vc8 off8 0 {vddd*(code<=8)}
vb9 on9 0 {vddd*(code>9)}
vc9 off9 0 {vddd*(code<=9)}
vb10 on10 0 {vddd*(code>10)}
vc10 off10 0 {vddd*(code<=10)}
vb11 on11 0 {vddd*(code>11)}
vc11 off11 0 {vddd*(code<=11)}
vb12 on12 0 {vddd*(code>12)}
vc12 off12 0 {vddd*(code<=12)}
vb13 on13 0 {vddd*(code>13)}
vc13 off13 0 {vddd*(code<=13)}
vb14 on14 0 {vddd*(code>14)}
vc14 off14 0 {vddd*(code<=14)}

xbank ep en on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14
+ off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 off12 off13 off14 0 cap_bank

.control
set num_threads=1
setplot const
let c_ep = vector(16)
let c_en = vector(16)
let imbalance_max_pct = 0
let step_min_ff = 1e6
let step_max_ff = 0

let code = 0
while code lt 16
  alterparam code=$&code
  alterparam side=1
  reset
  ac lin 1 26e9 26e9
  let c_ep[code] = -1e15*imag(i(vep))/(2*pi*26e9)
  destroy
  alterparam side=0
  reset
  ac lin 1 26e9 26e9
  let c_en[code] = -1e15*imag(i(ven))/(2*pi*26e9)
  destroy

  * each side's capacitance to ground, both sides alike
  let imbalance = 200*abs(c_ep[code] - c_en[code])/(c_ep[code] + c_en[code])
  let imbalance_max_pct = imbalance_max_pct + (imbalance - imbalance_max_pct)*(imbalance gt imbalance_max_pct)
  if code gt 0
    let step = c_ep[code] - c_ep[code-1]
    let step_min_ff = step_min_ff + (step - step_min_ff)*(step lt step_min_ff)
    let step_max_ff = step_max_ff + (step - step_max_ff)*(step gt step_max_ff)
  end
  let code = code + 1
end

let c_code0_ff = c_ep[0]
let c_code15_ff = c_ep[15]
echo "c_code0_ff = $&c_code0_ff"
echo "c_code15_ff = $&c_code15_ff"
echo "step_min_ff = $&step_min_ff"
echo "step_max_ff = $&step_max_ff"
echo "imbalance_max_pct = $&imbalance_max_pct"
.endc

.end
