* two subcircuits in one file, which names no single cell
.subckt pa_core drv gbot mid dtop gtop vdd12 vss
XM1 mid gbot vss vss sg13_lv_nmos w=30u l=0.13u ng=3
.ends pa_core
.subckt pa_other drv gbot mid dtop gtop vdd12 vss
XM1 mid gbot vss vss sg13_lv_nmos w=30u l=0.13u ng=3
.ends pa_other
