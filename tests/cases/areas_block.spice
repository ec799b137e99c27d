* block with known passive areas
.subckt areas_block a b vss
xc1   a   vss   cap_cmim  w=10u  l=20u  m=3    $ 600 um^2
xc2   a   b     cap_cmim  w=5u   l=5u          $ 25 um^2
xr1   a   b     vss  rppd  w=2u   l=5u         $ 10 um^2
xr2   b   vss   vss  rppd  w=1u   l=3u  m=2    $ 6 um^2
xm1   a   b     vss  vss  sg13_lv_nmos  w=10u  l=0.13u
.ends areas_block
