* another block with the same ports, whose name the extraction must take
.subckt pa_other drv gbot mid dtop gtop vdd12 vss
XM1 mid gbot vss vss sg13_lv_nmos w=30u l=0.13u ng=3
.ends pa_other
