* A plain resistor across two signal nets, so their pieces cannot be told apart by name
.subckt crossed s1p s1n vss
R0 s1p s1n__1 20
C0 s1p vss 2f
C1 s1n__1 vss 2f
.ends crossed
