* Summing nodes in pieces, as an "rc" extraction writes them, among devices
.subckt pieces s1p s1n out vdd vss
Rw0 s1p s1p__1 12.5
Rw1 s1p__1 s1p__2 3.1
Rw2 s1n s1n__1 12.5
Rw3 out out__1 1k
Rfloat0 out__1 0 1e15
C0 s1p__1 vss 2.5f
C1 s1p__2 vss 0.0015p
C2 s1p s1n__1 800e-18
C3 s1n__1 s1p__2 0.7E-15
C4 s1p__1 s1p__2 5f
C5 s1p out__1 0.000002n
C6 s1n vss
+ 3f
C7 s1n__1 untied_substrate 1f
C8 s1n 0 0.5f
C9 s1p__2 vdd__1 0.25f
C10 out vss 10f
X1 s1p s1n__1 vss vss sg13_lv_nmos w=1u l=0.13u
X2 s1p out__1 cap_cmim l=10u w=10u
X3 out s1n vss rppd l=10u w=0.5u b=0
M4 out s1p vss vss nmos w=1u l=1u
R5 out__1 s1n vss rhigh l=2u w=1u
.ends pieces
