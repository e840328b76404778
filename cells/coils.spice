* Lumped coils of the VCO, kept outside every drawn cell

* Centre-tapped tank coil: two halves, series loss for Q at 26 GHz
.subckt coil_tank bp bn vbias lhalf=80p q=15
.param rloss={2*3.14159265*26e9*lhalf/q}
l1 bp n1 {lhalf}
r1 n1 vbias {rloss}
l2 bn n2 {lhalf}
r2 n2 vbias {rloss}
.ends coil_tank

* Emitter coils to the tail
.subckt coil_emit ep en tail le=500p q=15
.param rloss={2*3.14159265*26e9*le/q}
l1 ep n1 {le}
r1 n1 tail {rloss}
l2 en n2 {le}
r2 n2 tail {rloss}
.ends coil_emit
