* n_past_limit
.subckt caparray_c1 top_p bottom_p top_n bottom_n vss
X0 top_p bottom_p cap_cmim l=7.84u w=7.835u
X1 top_p bottom_p cap_cmim l=7.84u w=7.835u
X2 top_p bottom_p cap_cmim l=7.84u w=7.835u
X3 top_p bottom_p cap_cmim l=7.84u w=7.835u
X4 top_p bottom_p cap_cmim l=7.84u w=7.835u
X5 top_p bottom_p cap_cmim l=7.84u w=7.835u
X6 top_p bottom_p cap_cmim l=7.84u w=7.835u
X7 top_p bottom_p cap_cmim l=7.84u w=7.835u
X8 top_p bottom_p cap_cmim l=7.84u w=7.835u
X9 top_p bottom_p cap_cmim l=7.84u w=7.835u
X10 top_p bottom_p cap_cmim l=7.84u w=7.835u
X11 top_p bottom_p cap_cmim l=7.84u w=7.835u
X12 top_p bottom_p cap_cmim l=7.84u w=7.835u
X13 top_p bottom_p cap_cmim l=7.84u w=7.835u
X14 top_p bottom_p cap_cmim l=7.84u w=7.835u
X15 top_p bottom_p cap_cmim l=7.84u w=7.835u
X16 top_p bottom_p cap_cmim l=7.84u w=7.835u
X17 top_p bottom_p cap_cmim l=7.84u w=7.835u
X18 top_p bottom_p cap_cmim l=7.84u w=7.835u
X19 top_p bottom_p cap_cmim l=7.84u w=7.835u
X20 top_p bottom_p cap_cmim l=7.84u w=7.835u
X21 top_p bottom_p cap_cmim l=7.84u w=7.835u
X22 top_n bottom_n cap_cmim l=7.84u w=9.59u
X23 top_n bottom_n cap_cmim l=7.84u w=7.835u
X24 top_n bottom_n cap_cmim l=7.84u w=7.835u
X25 top_n bottom_n cap_cmim l=7.84u w=7.835u
X26 top_n bottom_n cap_cmim l=7.84u w=7.835u
X27 top_n bottom_n cap_cmim l=7.84u w=7.835u
X28 top_n bottom_n cap_cmim l=7.84u w=7.835u
X29 top_n bottom_n cap_cmim l=7.84u w=7.835u
X30 top_n bottom_n cap_cmim l=7.84u w=7.835u
X31 top_n bottom_n cap_cmim l=7.84u w=7.835u
X32 top_n bottom_n cap_cmim l=7.84u w=7.835u
X33 top_n bottom_n cap_cmim l=7.84u w=7.835u
X34 top_n bottom_n cap_cmim l=7.84u w=7.835u
X35 top_n bottom_n cap_cmim l=7.84u w=7.835u
X36 top_n bottom_n cap_cmim l=7.84u w=7.835u
X37 top_n bottom_n cap_cmim l=7.84u w=7.835u
X38 top_n bottom_n cap_cmim l=7.84u w=7.835u
X39 top_n bottom_n cap_cmim l=7.84u w=7.835u
X40 top_n bottom_n cap_cmim l=7.84u w=7.835u
X41 top_n bottom_n cap_cmim l=7.84u w=7.835u
X42 top_n bottom_n cap_cmim l=7.84u w=7.835u
X43 top_n bottom_n cap_cmim l=7.84u w=7.835u
X44 vss vss cap_cmim l=7.84u w=2.38u
X45 vss vss cap_cmim l=7.84u w=2.38u
X46 vss vss cap_cmim l=7.84u w=2.38u
X47 vss vss cap_cmim l=7.84u w=2.38u
Cw0 top_p vss 1e-15
.ends caparray_c1
