* Ideal bank with known tap errors: -2% at tap 3 and +1.5% at tap 5 with equal switches, swapped with scaled ones
.subckt bank top vcm vdd vss code=0 w0=10u w1=10u w2=10u w3=10u w4=10u w5=10u w6=10u w7=10u
.param scaled={w0 > 12u}
.param error={(1 - scaled)*(-0.02*(code == 3) + 0.015*(code == 5)) + scaled*(0.015*(code == 3) - 0.02*(code == 5))}
rtap top vcm {100*(12 + code)*(1 + error)}
.ends bank
