.subckt coil a b ct
la a ma 0.198n ; half of 0.396 nH differential, which centres the band plan of the drawn core
ra ma ct {19.905/coil_q} ; omega L over coil_q at 16 GHz
lb ct mb 0.198n ; half of 0.396 nH differential
rb mb b {19.905/coil_q} ; omega L over coil_q at 16 GHz
ca a 0 10f ; estimate, winding to substrate
cb b 0 10f ; estimate, winding to substrate
.ends coil
