* Wires and devices but no capacitor
.subckt no_capacitors s1p s1n vss
Rw0 s1p s1p__1 12.5
X1 s1p s1n vss vss sg13_lv_nmos w=1u l=0.13u
.ends no_capacitors
