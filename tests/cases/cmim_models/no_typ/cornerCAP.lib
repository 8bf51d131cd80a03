* cap_cmim corners, trimmed for a test
.LIB cap_nom
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.include capacitors_mod.lib
.ENDL cap_nom

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.ENDL cap_wcs
