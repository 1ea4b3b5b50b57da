* a cell whose expression names a parameter it does not have
.subckt bad a b w=1u
XM1 a b a a sg13_lv_nmos w={2*wq} l=1u
.ends
