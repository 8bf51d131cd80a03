* nothing here
.subckt other a b
.ends other
