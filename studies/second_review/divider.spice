* vcm divider of the loading study: 25 equal rppd units, tapped at 7
.subckt divider tap vdd vss
XR1 vdd t1 vss rppd w=1u l=9u b=0
XR2 t1 t2 vss rppd w=1u l=9u b=0
XR3 t2 t3 vss rppd w=1u l=9u b=0
XR4 t3 t4 vss rppd w=1u l=9u b=0
XR5 t4 t5 vss rppd w=1u l=9u b=0
XR6 t5 t6 vss rppd w=1u l=9u b=0
XR7 t6 t7 vss rppd w=1u l=9u b=0
XR8 t7 t8 vss rppd w=1u l=9u b=0
XR9 t8 t9 vss rppd w=1u l=9u b=0
XR10 t9 t10 vss rppd w=1u l=9u b=0
XR11 t10 t11 vss rppd w=1u l=9u b=0
XR12 t11 t12 vss rppd w=1u l=9u b=0
XR13 t12 t13 vss rppd w=1u l=9u b=0
XR14 t13 t14 vss rppd w=1u l=9u b=0
XR15 t14 t15 vss rppd w=1u l=9u b=0
XR16 t15 t16 vss rppd w=1u l=9u b=0
XR17 t16 t17 vss rppd w=1u l=9u b=0
XR18 t17 tap vss rppd w=1u l=9u b=0
XR19 tap b1 vss rppd w=1u l=9u b=0
XR20 b1 b2 vss rppd w=1u l=9u b=0
XR21 b2 b3 vss rppd w=1u l=9u b=0
XR22 b3 b4 vss rppd w=1u l=9u b=0
XR23 b4 b5 vss rppd w=1u l=9u b=0
XR24 b5 b6 vss rppd w=1u l=9u b=0
XR25 b6 vss vss rppd w=1u l=9u b=0
.ends divider
