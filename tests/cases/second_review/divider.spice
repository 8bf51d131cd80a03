* Ideal divider: 43 kOhm over 16.72 kOhm, 12.03 kOhm at the tap
.subckt divider tap vdd vss
rtop vdd tap 43k
rbottom tap vss 16.72k
.ends divider
