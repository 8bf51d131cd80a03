* Couplings either side of 1 fF, one of them written in both node orders
.subckt threshold a b c d vdd vss
Ca1 a b 0.6f
Ca2 b a 0.41f
Ca3 a c 0.99f
Ca4 a vss 2f
Ca5 a vdd 0.5f
Cc1 c d 3f
Cd1 d vss 1e-15
.ends threshold
