* =============================================================================
*  pa3_core.spice : three stacked class-E switches and last inverter
* =============================================================================

.subckt pa3_core drv gbot n1 n2 dtop g2 g3 vdd12 vss

* -----------------------------------------------------------------------------
*  Last inverter
* -----------------------------------------------------------------------------
* The pair's stage with a wider pull-down. M1 is narrower than the pair's, so
* the gate's fall led its rise less and the duty cycle rose to 53.5 % at
* slow_hot_bcs with the drawn predriver.
XMN1  gbot  drv   vss    vss    sg13_lv_nmos  w=420u   l=0.13u  ng=42   $ duty 51.8 % at slow_hot_bcs, 95 %
XMP1  gbot  drv   vdd12  vdd12  sg13_lv_pmos  w=680u   l=0.13u  ng=68   $ 60.4 ps rise into M1 at slow_hot_bcs

* -----------------------------------------------------------------------------
*  Switches
* -----------------------------------------------------------------------------
* M1 carries all three branch currents, M2 the upper two and M3 the top one.
* Each is sized from its own mean current at tt and the Ron*W of the kit's
* sweeps at ss 85 C (788 ohm um).
XM1   n1    gbot  vss    vss    sg13_lv_nmos  w=1800u  l=0.13u  ng=180  $ 0.44 ohm for 57 mA at tt, 2.4 mW less gate drive than 2160 um
XM2   n2    g2    n1     vss    sg13_lv_nmos  w=720u   l=0.13u  ng=72   $ 1.1 ohm for 10 mA at tt, twice the pair's M2

* M3's p-well is its own source n2 and its deep n-well its drain dtop. The
* isolbox junctions sit one level up, in pa3_top.
XM3   dtop  g3    n2     n2     sg13_lv_nmos  w=360u   l=0.13u  ng=36   $ 2.2 ohm for 4 mA at tt, 0.29 pF of drain under dtop's trim

* -----------------------------------------------------------------------------
*  Gate capacitors
* -----------------------------------------------------------------------------
* Each upper gate follows its source through the device's own capacitance,
* and Cg to ground sets the share. With the drive stopped and en high, M2
* and M3 conduct from vmid and vtop into vbot, and with the output open the
* stack then oscillates near 1.9 GHz through M_A and M_C. The series rppd of
* each Cg damps that loop. A large Cg2 holds g2 while n1 swings, which
* helps M2 turn off at low supply. A small Cg3 lets g3 follow n2, so M3's
* gate-drain stays under 1.32 V at the dtop peak.
XCG2  g2    gc2   cap_cmim  w=81.6u  l=81.6u                             $ 10 pF
XRG2  gc2   vss   vss       rppd     w=8u     l=0.5u                     $ 25 ohm
XCG3  g3    gc3   cap_cmim  w=25.8u  l=25.8u                             $ 1.0 pF
XRG3  gc3   vss   vss       rppd     w=2u     l=0.5u                     $ 100 ohm, 1.5 times Cg3 at the carrier

.ends pa3_core
