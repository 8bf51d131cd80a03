* opamp_oa2 stand-in with outputs relaxing toward vcm
.subckt opamp_oa2 inp inn outp outn vcm ibp ibo vdd vss
.param rout=1
rbp ibp vdd 10k
rbo ibo vdd 10k
bp drivep vss v = v(vcm, vss) + {relax_offset}
bn driven vss v = v(vcm, vss) + {relax_offset}
rp drivep outp {rout}
rn driven outn {rout}
cp outp vss {relax_tau/rout}
cn outn vss {relax_tau/rout}
.ends opamp_oa2
