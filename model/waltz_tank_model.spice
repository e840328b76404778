* waltz-tank behavioural model, a drop-in for waltz_tank; needs build/model/waltz_vco.osdi

* Parameters are those of waltz_vco, fitted per corner by waltz/model_fit.py. The tank's
* frequency in GHz is on the internal node fout (v(xdut.fout) from a bench).
.subckt waltz_tank_model vcc vpre vddd en vtune bank_on0 bank_on1 bank_on2 bank_on3 bank_on4
+ bank_on5 bank_on6 bank_on7 bank_on8 bank_on9 bank_on10 bank_on11 bank_on12 bank_on13 bank_on14
+ bank_off0 bank_off1 bank_off2 bank_off3 bank_off4 bank_off5 bank_off6 bank_off7 bank_off8
+ bank_off9 bank_off10 bank_off11 bank_off12 bank_off13 bank_off14 park0 park1 park2 park3
+ parkb0 parkb1 parkb2 parkb3 frz outp outn div64 res0 res1 res2 gnd lind=73.6e-12 cbase=1.6e-12
+ cfix=260e-15 cunit0=21e-15 cunit1=22e-15 cunit2=24e-15 cunit3=16e-15 cunit4=28e-15
+ cunit5=30e-15 cunit6=32e-15 cunit7=22e-15 cunit8=38e-15 cunit9=41e-15 cunit10=24e-15
+ cunit11=49e-15 cunit12=54e-15 cunit13=29e-15 cunit14=56e-15 main_c0=80e-15 main_ch=77e-15
+ main_vh=0.71 main_wh=0.63 main_cl=17e-15 main_vl=0.19 main_wl=0.42 trim0_c0=40e-15
+ trim0_ch=38e-15 trim0_vh=0.71 trim0_wh=0.63 trim0_cl=8.5e-15 trim0_vl=0.19 trim0_wl=0.42
+ trim1_c0=40e-15 trim1_ch=38e-15 trim1_vh=0.71 trim1_wh=0.63 trim1_cl=8.5e-15 trim1_vl=0.19
+ trim1_wl=0.42 trim2_c0=28e-15 trim2_ch=27e-15 trim2_vh=0.71 trim2_wh=0.63 trim2_cl=6e-15
+ trim2_vl=0.19 trim2_wl=0.42 trim3_c0=24e-15 trim3_ch=23e-15 trim3_vh=0.71 trim3_wh=0.63
+ trim3_cl=5e-15 trim3_vl=0.19 trim3_wl=0.42 vpark=0.75 aout=0.25 vout_cm=1.2 pn10m=-120

nvco vcc vpre vddd en vtune bank_on0 bank_on1 bank_on2 bank_on3 bank_on4 bank_on5 bank_on6
+ bank_on7 bank_on8 bank_on9 bank_on10 bank_on11 bank_on12 bank_on13 bank_on14 bank_off0
+ bank_off1 bank_off2 bank_off3 bank_off4 bank_off5 bank_off6 bank_off7 bank_off8 bank_off9
+ bank_off10 bank_off11 bank_off12 bank_off13 bank_off14 park0 park1 park2 park3 parkb0 parkb1
+ parkb2 parkb3 frz outp outn div64 res0 res1 res2 gnd fout waltz_vco_model lind={lind}
+ cbase={cbase} cfix={cfix} cunit0={cunit0} cunit1={cunit1} cunit2={cunit2} cunit3={cunit3}
+ cunit4={cunit4} cunit5={cunit5} cunit6={cunit6} cunit7={cunit7} cunit8={cunit8}
+ cunit9={cunit9} cunit10={cunit10} cunit11={cunit11} cunit12={cunit12} cunit13={cunit13}
+ cunit14={cunit14} main_c0={main_c0} main_ch={main_ch} main_vh={main_vh} main_wh={main_wh}
+ main_cl={main_cl} main_vl={main_vl} main_wl={main_wl} trim0_c0={trim0_c0} trim0_ch={trim0_ch}
+ trim0_vh={trim0_vh} trim0_wh={trim0_wh} trim0_cl={trim0_cl} trim0_vl={trim0_vl}
+ trim0_wl={trim0_wl} trim1_c0={trim1_c0} trim1_ch={trim1_ch} trim1_vh={trim1_vh}
+ trim1_wh={trim1_wh} trim1_cl={trim1_cl} trim1_vl={trim1_vl} trim1_wl={trim1_wl}
+ trim2_c0={trim2_c0} trim2_ch={trim2_ch} trim2_vh={trim2_vh} trim2_wh={trim2_wh}
+ trim2_cl={trim2_cl} trim2_vl={trim2_vl} trim2_wl={trim2_wl} trim3_c0={trim3_c0}
+ trim3_ch={trim3_ch} trim3_vh={trim3_vh} trim3_wh={trim3_wh} trim3_cl={trim3_cl}
+ trim3_vl={trim3_vl} trim3_wl={trim3_wl} vpark={vpark} aout={aout} vout_cm={vout_cm}
+ pn10m={pn10m}
.ends waltz_tank_model

.model waltz_vco_model waltz_vco
