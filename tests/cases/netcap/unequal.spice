* Two summing nodes of unequal load, as a "c" extraction writes them
.subckt unequal s2p s2n lpp lpn vcm vdd vss
C0 s2p vss 4.125f
C1 s2p lpp 1.5f
C2 lpp s2p 0.5f
C3 s2p vdd 0.375f
C4 s2n vss 3.25f
C5 s2n lpn 1.5f
C6 vcm s2n 0.75f
C7 s2n s2p 0.25f
C8 s2p vcm 0.2f
.ends unequal
