function : drain supplies step from 50 to 100 %
* =============================================================================
*  function.spice : supply step from half to full scale
* =============================================================================

.include pa/pa_top.spice

.param period = 416.6667p
.param t_step = {40*period}

* -----------------------------------------------------------------------------
*  Source, 50 ohm and 30 ps edges
* -----------------------------------------------------------------------------
vsrc    src    0       pulse(0 1.2 0 30p 30p {period/2 - 30p} {period})
rsrc    src    in      50

* -----------------------------------------------------------------------------
*  Supplies, drain supplies ramp 50 to 100 % in 5 ns
* -----------------------------------------------------------------------------
vddsrc  vdd_s  0       {vdd}
rdd     vdd_s  vdd_b   0.1
ldd     vdd_b  vdd12   1n
vbotsrc vbot_s 0       pwl(0 {vbot/2} {t_step} {vbot/2} {t_step + 5n} {vbot})
rbot    vbot_s vbot_b  0.1
lbot    vbot_b vbot    1n
vtopsrc vtop_s 0       pwl(0 {vtop/2} {t_step} {vtop/2} {t_step + 5n} {vtop})
rtop    vtop_s vtop_b  0.1
ltop    vtop_b vtop    1n

* -----------------------------------------------------------------------------
*  Amplifier and load
* -----------------------------------------------------------------------------
xpa     in     out     vdd12   vbot   vtop   0   pa_top
rload   out    0       50

* 100 cycles
.tran 1p 41.66667n 0 2p

.control
run
let vsrc = v(src)
let vout = v(out)
let vbot = v(vbot_s)
let vtop = v(vtop_s)
set wr_singlescale
set wr_vecnames
wrdata function.dat vsrc vout vbot vtop
.endc

.end
