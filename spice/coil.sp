.subckt coil a b ct
la a ma 0.1905n ; half of 0.381 nH differential, which centres the band plan of the drawn core with its route estimates
ra ma ct {19.151/coil_q} ; omega L over coil_q at 16 GHz
lb ct mb 0.1905n ; half of 0.381 nH differential
rb mb b {19.151/coil_q} ; omega L over coil_q at 16 GHz
ca a 0 10f ; estimate, winding to substrate
cb b 0 10f ; estimate, winding to substrate
.ends coil
