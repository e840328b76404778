* Static master-slave CML divide-by-2, toggles on the falling edge of ck
.subckt cml_div2 vpre ckp ckn qp qn nbias gnd ntail=1 nfollow=1 lload=4.35u

* master, transparent while ck is high
xtm em nbias gnd gnd npn13G2 Nx={ntail}   ; 0.25 mA per Nx from pre_bias
xcm1 dm ckp em gnd npn13G2 Nx=1          ; at most 1.25 mA, below peak fT
xcm2 hm ckn em gnd npn13G2 Nx=1
xdm1 mn sn dm gnd npn13G2 Nx=1
xdm2 mp sp dm gnd npn13G2 Nx=1
xhm1 mn mp hm gnd npn13G2 Nx=1
xhm2 mp mn hm gnd npn13G2 Nx=1
xrm1 vpre mp gnd rppd w=1u l={lload} b=0   ; 0.3 V swing at the tail current
xrm2 vpre mn gnd rppd w=1u l={lload} b=0

* slave, transparent while ck is low
xts es nbias gnd gnd npn13G2 Nx={ntail}
xcs1 ds ckn es gnd npn13G2 Nx=1
xcs2 hs ckp es gnd npn13G2 Nx=1
xds1 sn mp ds gnd npn13G2 Nx=1
xds2 sp mn ds gnd npn13G2 Nx=1
xhs1 sn sp hs gnd npn13G2 Nx=1
xhs2 sp sn hs gnd npn13G2 Nx=1
xrs1 vpre sp gnd rppd w=1u l={lload} b=0
xrs2 vpre sn gnd rppd w=1u l={lload} b=0

* followers shift the outputs down one Vbe to the clock level of the next stage
xf1 vpre sp qp gnd npn13G2 Nx=1
xf2 vpre sn qn gnd npn13G2 Nx=1

* Each sink sits under a diode-connected npn, so neither device sees more than
* about 1.1 V across it. Alone the sink saw vpre - Vbe, 1.86 V at ff_hot.
xfd1 qp qp fp gnd npn13G2 Nx={nfollow}
xfd2 qn qn fn gnd npn13G2 Nx={nfollow}
xfs1 fp nbias gnd gnd npn13G2 Nx={nfollow}   ; 0.5 mA after stage 1, else 0.25 mA
xfs2 fn nbias gnd gnd npn13G2 Nx={nfollow}

* wire loads
xw1 mp gnd cparasitic c=2f
xw2 mn gnd cparasitic c=2f
xw3 sp gnd cparasitic c=2f
xw4 sn gnd cparasitic c=2f
xw5 qp gnd cparasitic c=5f
xw6 qn gnd cparasitic c=5f

.ends cml_div2
