AC bench of pa_network
* =============================================================================
*  network.spice : branch impedances of pa_network, AC
* =============================================================================

* -----------------------------------------------------------------------------
*  Network under test
* -----------------------------------------------------------------------------
xnet     mid   dtop  out   vbot  vtop  0  pa_network

rload    out   0     50
cpad     out   0     0.1p                        $ pad estimate placed by pa_top

* -----------------------------------------------------------------------------
*  Drains driven in phase, top at twice the bottom
* -----------------------------------------------------------------------------
vmid     mid   0     dc {vbot}  ac 1
vdtop    dtop  0     dc {vtop}  ac 2

* -----------------------------------------------------------------------------
*  Supplies through bond wires
* -----------------------------------------------------------------------------
vsbot    sbot  0     dc {vbot}
rwbot    sbot  wbot  0.1
lwbot    wbot  vbot  1n

vstop    stop  0     dc {vtop}
rwtop    stop  wtop  0.1
lwtop    wtop  vtop  1n

* The rail is not used by pa_network and only feeds a dummy load.
vdd12    vdd12 0     dc {vdd}
rdummy   vdd12 0     1k

* -----------------------------------------------------------------------------
*  Carrier and its second and third harmonics
* -----------------------------------------------------------------------------
.control
ac lin 3 2.4e9 7.2e9

let za = v(mid)/i(l.xnet.xla1.l1)
let zb = v(dtop)/i(l.xnet.xlb1.l1)

let za_re  = real(za[0])
let za_im  = imag(za[0])
let zb_re  = real(zb[0])
let zb_im  = imag(zb[0])
let za2_re = real(za[1])
let za2_im = imag(za[1])
let zb2_re = real(zb[1])
let zb2_im = imag(zb[1])
let za3_re = real(za[2])
let za3_im = imag(za[2])
let zb3_re = real(zb[2])
let zb3_im = imag(zb[2])

echo "za_re_ohm = $&za_re"
echo "za_im_ohm = $&za_im"
echo "zb_re_ohm = $&zb_re"
echo "zb_im_ohm = $&zb_im"
echo "za2_re_ohm = $&za2_re"
echo "za2_im_ohm = $&za2_im"
echo "zb2_re_ohm = $&zb2_re"
echo "zb2_im_ohm = $&zb2_im"
echo "za3_re_ohm = $&za3_re"
echo "za3_im_ohm = $&za3_im"
echo "zb3_re_ohm = $&zb3_re"
echo "zb3_im_ohm = $&zb3_im"

.endc

.end
