.subckt coil a b ct
la a ma 0.225n ; half of 0.45 nH differential
ra ma ct {22.619/coil_q} ; omega L over coil_q at 16 GHz
lb ct mb 0.225n ; half of 0.45 nH differential
rb mb b {22.619/coil_q} ; omega L over coil_q at 16 GHz
ca a 0 10f ; estimate, winding to substrate
cb b 0 10f ; estimate, winding to substrate
.ends coil
