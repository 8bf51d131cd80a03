Resistor bank tap error

.include corner.lib

.param vcm={0.28*vdd}
.param itest=10u
.csparam itest={itest}

* Tap a string of rppd units through eight switches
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

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* Select every code with equal 10 um switches
Xequal0 equal0 vcm vdd 0 bank code=0
Iequal0 0 equal0 {itest}
Xequal1 equal1 vcm vdd 0 bank code=1
Iequal1 0 equal1 {itest}
Xequal2 equal2 vcm vdd 0 bank code=2
Iequal2 0 equal2 {itest}
Xequal3 equal3 vcm vdd 0 bank code=3
Iequal3 0 equal3 {itest}
Xequal4 equal4 vcm vdd 0 bank code=4
Iequal4 0 equal4 {itest}
Xequal5 equal5 vcm vdd 0 bank code=5
Iequal5 0 equal5 {itest}
Xequal6 equal6 vcm vdd 0 bank code=6
Iequal6 0 equal6 {itest}
Xequal7 equal7 vcm vdd 0 bank code=7
Iequal7 0 equal7 {itest}

* Scale the switch width with 1/unit count, 10 um at code 7
Xscaled0 scaled0 vcm vdd 0 bank code=0
+ w0=15.83u w1=14.62u w2=13.57u w3=12.67u w4=11.88u w5=11.18u w6=10.56u w7=10.00u
Iscaled0 0 scaled0 {itest}
Xscaled1 scaled1 vcm vdd 0 bank code=1
+ w0=15.83u w1=14.62u w2=13.57u w3=12.67u w4=11.88u w5=11.18u w6=10.56u w7=10.00u
Iscaled1 0 scaled1 {itest}
Xscaled2 scaled2 vcm vdd 0 bank code=2
+ w0=15.83u w1=14.62u w2=13.57u w3=12.67u w4=11.88u w5=11.18u w6=10.56u w7=10.00u
Iscaled2 0 scaled2 {itest}
Xscaled3 scaled3 vcm vdd 0 bank code=3
+ w0=15.83u w1=14.62u w2=13.57u w3=12.67u w4=11.88u w5=11.18u w6=10.56u w7=10.00u
Iscaled3 0 scaled3 {itest}
Xscaled4 scaled4 vcm vdd 0 bank code=4
+ w0=15.83u w1=14.62u w2=13.57u w3=12.67u w4=11.88u w5=11.18u w6=10.56u w7=10.00u
Iscaled4 0 scaled4 {itest}
Xscaled5 scaled5 vcm vdd 0 bank code=5
+ w0=15.83u w1=14.62u w2=13.57u w3=12.67u w4=11.88u w5=11.18u w6=10.56u w7=10.00u
Iscaled5 0 scaled5 {itest}
Xscaled6 scaled6 vcm vdd 0 bank code=6
+ w0=15.83u w1=14.62u w2=13.57u w3=12.67u w4=11.88u w5=11.18u w6=10.56u w7=10.00u
Iscaled6 0 scaled6 {itest}
Xscaled7 scaled7 vcm vdd 0 bank code=7
+ w0=15.83u w1=14.62u w2=13.57u w3=12.67u w4=11.88u w5=11.18u w6=10.56u w7=10.00u
Iscaled7 0 scaled7 {itest}

* Measure one switch and one unit alone
XSW switch vdd vcm 0 sg13_lv_nmos w=10u l=0.13u
Iswitch 0 switch {itest}
XRU unit vcm 0 rppd w=1u l=0.5u b=0
Iunit 0 unit {itest}

.control
set num_threads=1
op

* Take every resistance from the forced node to vcm
let r_switch = (v(switch) - v(vcm))/itest
let r_unit = (v(unit) - v(vcm))/itest
let r_equal_0 = (v(equal0) - v(vcm))/itest
let r_equal_1 = (v(equal1) - v(vcm))/itest
let r_equal_2 = (v(equal2) - v(vcm))/itest
let r_equal_3 = (v(equal3) - v(vcm))/itest
let r_equal_4 = (v(equal4) - v(vcm))/itest
let r_equal_5 = (v(equal5) - v(vcm))/itest
let r_equal_6 = (v(equal6) - v(vcm))/itest
let r_equal_7 = (v(equal7) - v(vcm))/itest
let r_scaled_0 = (v(scaled0) - v(vcm))/itest
let r_scaled_1 = (v(scaled1) - v(vcm))/itest
let r_scaled_2 = (v(scaled2) - v(vcm))/itest
let r_scaled_3 = (v(scaled3) - v(vcm))/itest
let r_scaled_4 = (v(scaled4) - v(vcm))/itest
let r_scaled_5 = (v(scaled5) - v(vcm))/itest
let r_scaled_6 = (v(scaled6) - v(vcm))/itest
let r_scaled_7 = (v(scaled7) - v(vcm))/itest

* Record the drawn unit count at each tap
let units_0 = 12
let units_1 = 13
let units_2 = 14
let units_3 = 15
let units_4 = 16
let units_5 = 17
let units_6 = 18
let units_7 = 19

print r_switch r_unit
print r_equal_0 r_equal_1 r_equal_2 r_equal_3 r_equal_4 r_equal_5 r_equal_6 r_equal_7
print r_scaled_0 r_scaled_1 r_scaled_2 r_scaled_3 r_scaled_4 r_scaled_5 r_scaled_6 r_scaled_7
print units_0 units_1 units_2 units_3 units_4 units_5 units_6 units_7
.endc

.end
