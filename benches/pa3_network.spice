AC bench of pa3_network
* =============================================================================
*  pa3_network.spice : branch impedances of pa3_network, AC
* =============================================================================

* -----------------------------------------------------------------------------
*  Network under test
* -----------------------------------------------------------------------------
xnet     n1    n2    dtop  out   vbot  vmid  vtop  0  pa3_network

rload    out   0     50
cpad     out   0     0.1p                        $ pad estimate placed by pa3_top

* -----------------------------------------------------------------------------
*  Drains driven in phase at 1 : 2 : 3
* -----------------------------------------------------------------------------
vn1      n1    0     dc {vbot}  ac 1
vn2      n2    0     dc {vmid}  ac 2
vdtop    dtop  0     dc {vtop}  ac 3

* -----------------------------------------------------------------------------
*  Supplies through bond wires
* -----------------------------------------------------------------------------
vsbot    sbot  0     dc {vbot}
rwbot    sbot  wbot  0.1
lwbot    wbot  vbot  1n

vsmid    smid  0     dc {vmid}
rwmid    smid  wmid  0.1
lwmid    wmid  vmid  1n

vstop    stop  0     dc {vtop}
rwtop    stop  wtop  0.1
lwtop    wtop  vtop  1n

* The rail is not used by pa3_network and only feeds a dummy load.
vdd12    vdd12 0     dc {vdd}
rdummy   vdd12 0     1k

* -----------------------------------------------------------------------------
*  Carrier and its second and third harmonics
* -----------------------------------------------------------------------------
.control
ac lin 3 2.4e9 7.2e9

let za = v(n1)/i(l.xnet.xla1.l1)
let zb = v(n2)/i(l.xnet.xlb1.l1)
let zc = v(dtop)/i(l.xnet.xlc1.l1)

let za_re  = real(za[0])
let za_im  = imag(za[0])
let zb_re  = real(zb[0])
let zb_im  = imag(zb[0])
let zc_re  = real(zc[0])
let zc_im  = imag(zc[0])
let za2_re = real(za[1])
let za2_im = imag(za[1])
let zb2_re = real(zb[1])
let zb2_im = imag(zb[1])
let zc2_re = real(zc[1])
let zc2_im = imag(zc[1])
let za3_re = real(za[2])
let za3_im = imag(za[2])
let zb3_re = real(zb[2])
let zb3_im = imag(zb[2])
let zc3_re = real(zc[2])
let zc3_im = imag(zc[2])

echo "za_re_ohm = $&za_re"
echo "za_im_ohm = $&za_im"
echo "zb_re_ohm = $&zb_re"
echo "zb_im_ohm = $&zb_im"
echo "zc_re_ohm = $&zc_re"
echo "zc_im_ohm = $&zc_im"
echo "za2_re_ohm = $&za2_re"
echo "za2_im_ohm = $&za2_im"
echo "zb2_re_ohm = $&zb2_re"
echo "zb2_im_ohm = $&zb2_im"
echo "zc2_re_ohm = $&zc2_re"
echo "zc2_im_ohm = $&zc2_im"
echo "za3_re_ohm = $&za3_re"
echo "za3_im_ohm = $&za3_im"
echo "zb3_re_ohm = $&zb3_re"
echo "zb3_im_ohm = $&zb3_im"
echo "zc3_re_ohm = $&zc3_re"
echo "zc3_im_ohm = $&zc3_im"

.endc

.end
