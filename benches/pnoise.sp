* pnoise: Leeson phase noise estimate at band 8, vtune 0.75 V (estimate, not a periodic noise analysis)

.param band=8 vt=0.75 enable=1 ten=1n
.param ikick=1m
.include vco_fixture.sp

* test current into bp: AC and noise input, and a 40 ps start kick in transient
itn bn bp dc 0 ac 1 pulse(0 {ikick} 20p 10p 10p 20p)

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames

* settled oscillation, core on
save bp bn
tran 0.5p 4n 2n 1p
rusage time
wrdata oscillation.txt v(bp) v(bn)
let vd = v(bp)-v(bn)
let tfirst = 1
let tlast = 0
meas tran tfirst when vd=0 rise=1 from=3n
meas tran tlast when vd=0 rise=21 from=3n

if tlast gt tfirst
  let fosc = 20/(tlast-tfirst)
  set carrier = "$&fosc"
  delete all

  * Flicker corner from the output noise of the tail node (common point of
  * the emitter coils) from 10 kHz to 1 GHz. The post step takes the white
  * floor as the median density over 100 MHz to 1 GHz, and the corner as the
  * highest frequency where the density is still sqrt(2) times that floor.
  noise v(tail) itn dec 10 10e3 1e9
  setplot noise1
  wrdata baseband.txt onoise_spectrum

  * noise referred to the tank current at the carrier, core on then off
  noise v(bp,bn) itn lin 1 $carrier $carrier
  set core_on = "$&inoise_spectrum"
  alterparam enable=0
  reset
  noise v(bp,bn) itn lin 1 $carrier $carrier
  set core_off = "$&inoise_spectrum"
  echo "pnoise_density $carrier $core_on $core_off"

  * tank impedance with the core off
  ac lin 601 18e9 36e9
  let z = v(bp)-v(bn)
  wrdata tank_z.txt z
else
  echo "pnoise: no oscillation in the transient"
end
.endc

.end
