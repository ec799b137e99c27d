* a cell with the ports in schematic order
.subckt pa_core drv gbot mid dtop gtop vdd12 vss
XM1 mid gbot vss vss sg13_lv_nmos w=30u l=0.13u ng=3
.ends pa_core
