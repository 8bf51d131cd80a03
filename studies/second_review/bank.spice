* Resistor bank of the tap study: rppd units and one switch per tap
.subckt bank top vcm vdd vss code=0 w0=10u w1=10u w2=10u w3=10u w4=10u w5=10u w6=10u w7=10u
XR1 top n1 vss rppd w=1u l=0.5u b=0
XR2 n1 n2 vss rppd w=1u l=0.5u b=0
XR3 n2 n3 vss rppd w=1u l=0.5u b=0
XR4 n3 n4 vss rppd w=1u l=0.5u b=0
XR5 n4 n5 vss rppd w=1u l=0.5u b=0
XR6 n5 n6 vss rppd w=1u l=0.5u b=0
XR7 n6 n7 vss rppd w=1u l=0.5u b=0
XR8 n7 n8 vss rppd w=1u l=0.5u b=0
XR9 n8 n9 vss rppd w=1u l=0.5u b=0
XR10 n9 n10 vss rppd w=1u l=0.5u b=0
XR11 n10 n11 vss rppd w=1u l=0.5u b=0
XR12 n11 n12 vss rppd w=1u l=0.5u b=0
XR13 n12 n13 vss rppd w=1u l=0.5u b=0
XR14 n13 n14 vss rppd w=1u l=0.5u b=0
XR15 n14 n15 vss rppd w=1u l=0.5u b=0
XR16 n15 n16 vss rppd w=1u l=0.5u b=0
XR17 n16 n17 vss rppd w=1u l=0.5u b=0
XR18 n17 n18 vss rppd w=1u l=0.5u b=0
XR19 n18 n19 vss rppd w=1u l=0.5u b=0

XS0 n12 g0 vcm vss sg13_lv_nmos w={w0} l=0.13u
XS1 n13 g1 vcm vss sg13_lv_nmos w={w1} l=0.13u
XS2 n14 g2 vcm vss sg13_lv_nmos w={w2} l=0.13u
XS3 n15 g3 vcm vss sg13_lv_nmos w={w3} l=0.13u
XS4 n16 g4 vcm vss sg13_lv_nmos w={w4} l=0.13u
XS5 n17 g5 vcm vss sg13_lv_nmos w={w5} l=0.13u
XS6 n18 g6 vcm vss sg13_lv_nmos w={w6} l=0.13u
XS7 n19 g7 vcm vss sg13_lv_nmos w={w7} l=0.13u

* Drive the selected gate to vdd and the others to vss
EG0 g0 vss vdd vss {code==0}
EG1 g1 vss vdd vss {code==1}
EG2 g2 vss vdd vss {code==2}
EG3 g3 vss vdd vss {code==3}
EG4 g4 vss vdd vss {code==4}
EG5 g5 vss vdd vss {code==5}
EG6 g6 vss vdd vss {code==6}
EG7 g7 vss vdd vss {code==7}
.ends bank
