* obuf_chain.sp  a buffer chain in the shape of qpll_obuf, for the stage parser
.subckt qpll_div2 ckp ckn i ib q qb ibias vdd vss
.ends qpll_div2
.subckt qpll_obuf in out fb trim4 trim3 trim2 trim1 trim0 vdd vss
xmref pb  pb  vdd vdd sg13_lv_pmos w=2u l=0.13u
xrref pb  vss vss rppd w=0.5u l=50u
xc1  g1  in  cap_cmim w=10u l=10u
xc1p h1  in  cap_cmim w=10u l=10u
xr1  g1  s1  vss rppd w=0.5u l=15u
xr1p h1  pb  vss rppd w=0.5u l=40u
xm1n s1  g1  vss vss sg13_lv_nmos w=6u l=0.13u
xm1p s1  h1  vdd vdd sg13_lv_pmos w=12u
+ l=0.13u
xm2n out s1  vss vss sg13_lv_nmos w=8u l=0.13u $ driver
xm2p out s1  vdd vdd sg13_lv_pmos w=16u l=0.13u
xct0 s1  t0  cap_cmim w=1.4u l=1.4u
xms0 t0  trim0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xcf  fg  s1  cap_cmim w=4u l=4u
xmfn fa  fg  vss vss sg13_lv_nmos w=1u l=0.13u
xmfp fa  fg  vdd vdd sg13_lv_pmos w=2u l=0.13u
xmgn fb  fa  vss vss sg13_lv_nmos w=2u l=0.13u
xmgp fb  fa  vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends qpll_obuf
.subckt qpll_quad ckp ckn out_i out_q fbclk vdd vss
xbuf_i ci out_i fbclk vss vss vss vss vss vdd vss qpll_obuf
xbuf_q cq out_q fbd_q vss vss vss vss vss vdd vss qpll_obuf
.ends qpll_quad
