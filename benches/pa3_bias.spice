bias : three-device stack, upper gate biases after en rises
* =============================================================================
*  pa3_bias.spice : upper gate biases into their capacitors, wake from park
* =============================================================================

.param t_step = 2n
.param t_stop = 62n

* -----------------------------------------------------------------------------
*  Enable, 1 kohm and 100 ps edges
* -----------------------------------------------------------------------------
ven     en_s   0       pwl(0 0 {t_step} 0 {t_step + 100p} {vdd})
ren     en_s   en      1k
cwen    en     0       10f

* -----------------------------------------------------------------------------
*  Supplies through bond wires
* -----------------------------------------------------------------------------
* The rows set the drain supplies, at 105 % for the highest gate levels.
vddsrc  vdd_s  0       {vdd}
rdd     vdd_s  vdd_b   0.1
ldd     vdd_b  vdd12   1n
vbotsrc vbot_s 0       {vbot}
rbot    vbot_s vbot_b  0.1
lbot    vbot_b vbot    1n
vmidsrc vmid_s 0       {vmid}
rmid    vmid_s vmid_b  0.1
lmid    vmid_b vmid    1n
vtopsrc vtop_s 0       {vtop}
rtop    vtop_s vtop_b  0.1
ltop    vtop_b vtop    1n

* -----------------------------------------------------------------------------
*  Bias block into the core
* -----------------------------------------------------------------------------
* drv at the rail holds M1 off, and the drains rest on their supplies, so the
* switches load both gates with their quiet capacitance.
xbias   g2     g3      en      vbot    vmid    vdd12   0      pa3_bias
xcore   vdd12  gbot    vbot    vmid    vtop    g2      g3     vdd12  0  pa3_core
cwg2    g2     0       10f
cwg3    g3     0       10f

.tran 10p {t_stop} 0 10p

.control
save v(en) v(g2) v(g3) v(vdd12) v(vdd_s) v(vbot_s) v(vmid_s)
run

let ven   = v(en)
let vg2   = v(g2)
let vg3   = v(g3)
let vrail = v(vdd12)
let vdd   = v(vdd_s)
let vbot  = v(vbot_s)
let vmid  = v(vmid_s)
set wr_singlescale
set wr_vecnames
wrdata bias.dat ven vg2 vg3 vrail vdd vbot vmid
.endc

.end
