* npn13G2 fT and gm against collector current at Vce 1 V, typical models
.lib cornerHBT.lib hbt_typ

.param vbe_bias=0.85 nx=1
vc c 0 dc 1.0
vb b 0 dc {vbe_bias} ac 1
xq c b 0 0 npn13G2 Nx={nx}

.control
set num_threads=1
foreach nx 1 2 4 8 10
  alterparam nx=$nx
  foreach vbe 0.78 0.80 0.82 0.84 0.86 0.87 0.88 0.89 0.90 0.91 0.92 0.93 0.94 0.96
    alterparam vbe_bias=$vbe
    reset
    op
    let ic_ma = -i(vc)*1e3
    echo "hbt_bias $nx $vbe $&ic_ma"

    * h21 at 5 GHz is on the -20 dB/decade slope, so fT = |h21| * 5 GHz
    ac lin 1 5e9 5e9
    let ft_ghz = abs(i(vc)/i(vb))*5
    let gm_ms = abs(i(vc))*1e3
    echo "hbt_ac $&gm_ms $&ft_ghz"
  end
end
.endc
.end
