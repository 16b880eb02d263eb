.subckt choke a b ct
la a ma 2n ; half of 4 nH, its susceptance is taken up by Cd
rpa a ma 1.6k ; Q about 8 at 16 GHz
rsa ma ct 3 ; DC resistance of a thin winding
lb b mb 2n ; half of 4 nH, its susceptance is taken up by Cd
rpb b mb 1.6k ; Q about 8 at 16 GHz
rsb mb ct 3 ; DC resistance of a thin winding
ca a 0 20f ; estimate, winding to substrate
cb b 0 20f ; estimate, winding to substrate
.ends choke
