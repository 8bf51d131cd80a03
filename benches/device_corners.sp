* Wintab bank device corners

.param itest=10u
.csparam itest={itest}

vsup vdd 0 {vdd}
vgnd vss 0 0
vref vcm 0 {0.28*vdd}

* rppd units of several sizes, forced from one end
xr_w05_l05 n_w05_l05 vss vss rppd w=0.5u l=0.5u b=0
xr_w10_l05 n_w10_l05 vss vss rppd w=1u l=0.5u b=0
xr_w10_l10 n_w10_l10 vss vss rppd w=1u l=1u b=0
xr_w20_l05 n_w20_l05 vss vss rppd w=2u l=0.5u b=0
xr_unit n_unit vss vss rppd w=3.36u l=0.5u b=0
i_w05_l05 vss n_w05_l05 {itest}
i_w10_l05 vss n_w10_l05 {itest}
i_w10_l10 vss n_w10_l10 {itest}
i_w20_l05 vss n_w20_l05 {itest}
i_unit vss n_unit {itest}

* switch of code 7 with its source at vcm and its gate at vdd
xswitch drain vdd vcm vss sg13_lv_nmos w=10u l=0.13u ng=2
iswitch vss drain {itest}

* drawn bank at code 0 and code 7, sum held at vcm
xbank0 top0 vcm vdd vss vss vss vss vss vss vss vss bank
ibank0 vss top0 {itest}
xbank7 top7 vcm vss vss vss vss vss vss vss vdd vss bank
ibank7 vss top7 {itest}

* MIM unit driven at 1 MHz
xmim top vss cap_cmim w=7.84u l=7.84u
vmim top 0 dc 0 ac 1

.control
set num_threads=1
op
let r_w05_l05_ohm = v(n_w05_l05)/itest
let r_w10_l05_ohm = v(n_w10_l05)/itest
let r_w10_l10_ohm = v(n_w10_l10)/itest
let r_w20_l05_ohm = v(n_w20_l05)/itest
let r_unit_ohm = v(n_unit)/itest
let r_switch_ohm = (v(drain) - v(vcm))/itest
let r_bank0_ohm = (v(top0) - v(vcm))/itest
let r_bank7_ohm = (v(top7) - v(vcm))/itest
print r_w05_l05_ohm r_w10_l05_ohm r_w10_l10_ohm r_w20_l05_ohm r_unit_ohm
print r_switch_ohm r_bank0_ohm r_bank7_ohm

ac lin 1 1meg 1meg
let c_mim_ff = abs(imag(i(vmim)))/(2*pi*1e6)*1e15
print c_mim_ff
.endc
.end
