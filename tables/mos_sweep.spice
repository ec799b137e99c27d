mos_sweep: sg13_lv device sweeps for the sizing tables
* =============================================================================
*  mos_sweep.spice : sg13_lv transistor sweeps for sizing tables
* =============================================================================
* setup.spice is written beside this deck by mos_tables.py for each corner
.include setup.spice

* -----------------------------------------------------------------------------
*  Transfer sweep devices
* -----------------------------------------------------------------------------
vdn       dn      0   {vds_sweep}
vgn       gn      0   0              ac 1
xmn       dn  gn  0   0   sg13_lv_nmos  w={width}  l=0.13u  ng=1

vdp       dp      0   {-vds_sweep}
vgp       gp      0   0              ac 1
xmp       dp  gp  0   0   sg13_lv_pmos  w={width}  l=0.13u  ng=1

* -----------------------------------------------------------------------------
*  Switch on, gate at the rail
* -----------------------------------------------------------------------------
vdnon     dnon    0   {vds_on}
vgnon     gnon    0   {rail}         ac 1
xmnon     dnon gnon 0 0   sg13_lv_nmos  w={width}  l=0.13u  ng=1

vdpon     dpon    0   {-vds_on}
vgpon     gpon    0   {-rail}        ac 1
xmpon     dpon gpon 0 0   sg13_lv_pmos  w={width}  l=0.13u  ng=1

* -----------------------------------------------------------------------------
*  Switch off, drain capacitance
* -----------------------------------------------------------------------------
vdnlo     dnlo    0   {vds_off_low}   ac 1
xmnlo     dnlo 0  0   0   sg13_lv_nmos  w={width}  l=0.13u  ng=1

vdnhi     dnhi    0   {vds_off_high}  ac 1
xmnhi     dnhi 0  0   0   sg13_lv_nmos  w={width}  l=0.13u  ng=1

vdplo     dplo    0   {-vds_off_low}  ac 1
xmplo     dplo 0  0   0   sg13_lv_pmos  w={width}  l=0.13u  ng=1

vdphi     dphi    0   {-vds_off_high} ac 1
xmphi     dphi 0  0   0   sg13_lv_pmos  w={width}  l=0.13u  ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set wr_precision=10

* switch points
op
wrdata on_current.txt i(vdnon) i(vdpon)
ac lin 1 $&frequency $&frequency
wrdata switch_ac.txt imag(i(vgnon)) imag(i(vgpon)) imag(i(vdnlo)) imag(i(vdnhi)) imag(i(vdplo)) imag(i(vdphi))
destroy all

* transfer curves
dc vgn 0 $&vgs_stop $&vgs_step
wrdata transfer_nmos.txt i(vdn)
destroy all
let vgs_neg_stop = -vgs_stop
let vgs_neg_step = -vgs_step
dc vgp 0 $&vgs_neg_stop $&vgs_neg_step
wrdata transfer_pmos.txt i(vdp)
destroy all

* gate capacitance against Vgs
echo "vgs imag_vgn imag_vgp" > gate_ac.txt
let points = floor(vgs_stop/vgs_step + 0.5)
let k = 0
while k <= points
  let vgs = k*vgs_step
  let vgs_neg = -vgs
  alter vgn dc = $&vgs
  alter vgp dc = $&vgs_neg
  ac lin 1 $&frequency $&frequency
  let imag_n = imag(i(vgn))
  let imag_p = imag(i(vgp))
  echo "$&vgs $&imag_n $&imag_p" >> gate_ac.txt
  destroy all
  let k = k + 1
end
.endc

.end
