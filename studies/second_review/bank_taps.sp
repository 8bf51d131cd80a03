* Resistor bank tap error with equal and scaled switches

.param vcm={0.28*vdd}
.param itest=10u
.csparam itest={itest}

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

* Compare each tap ratio with its drawn unit count
let units = vector(8) + 12
let r_equal = vector(8)
let r_scaled = vector(8)
let r_equal[0] = r_equal_0
let r_equal[1] = r_equal_1
let r_equal[2] = r_equal_2
let r_equal[3] = r_equal_3
let r_equal[4] = r_equal_4
let r_equal[5] = r_equal_5
let r_equal[6] = r_equal_6
let r_equal[7] = r_equal_7
let r_scaled[0] = r_scaled_0
let r_scaled[1] = r_scaled_1
let r_scaled[2] = r_scaled_2
let r_scaled[3] = r_scaled_3
let r_scaled[4] = r_scaled_4
let r_scaled[5] = r_scaled_5
let r_scaled[6] = r_scaled_6
let r_scaled[7] = r_scaled_7
let error_equal = 100*((r_equal/r_equal[0])/(units/units[0]) - 1)
let error_scaled = 100*((r_scaled/r_scaled[0])/(units/units[0]) - 1)
let tap_error_equal_pct = vecmax(abs(error_equal))
let tap_error_scaled_pct = vecmax(abs(error_scaled))

print r_switch r_unit
print r_equal_0 r_equal_1 r_equal_2 r_equal_3 r_equal_4 r_equal_5 r_equal_6 r_equal_7
print r_scaled_0 r_scaled_1 r_scaled_2 r_scaled_3 r_scaled_4 r_scaled_5 r_scaled_6 r_scaled_7
print tap_error_equal_pct tap_error_scaled_pct
.endc

.end
