* A cell that calls a subcircuit of the same file, so it is not flat
.subckt inner a vss
C0 a vss 1f
.ends inner
.subckt outer s1p s1n vss
X1 s1p vss inner
C0 s1p s1n 0.5f
C1 s1n vss 2f
.ends outer
