* obuf_chain_flat.sp  the chain case with qpll_quad flat, as extracted
.subckt qpll_obuf in out fb trim4 trim3 trim2 trim1 trim0 vdd vss
xmref pb  pb  vdd vdd sg13_lv_pmos w=2u l=0.13u
xrref pb  vss vss rppd w=0.5u l=50u
xc1  g1  in  cap_cmim w=10u l=10u
xc1p h1  in  cap_cmim w=10u l=10u
xr1  g1  s1  vss rppd w=0.5u l=15u
xr1p h1  pb  vss rppd w=0.5u l=40u
xm1n s1  g1  vss vss sg13_lv_nmos w=6u l=0.13u
xm1p s1  h1  vdd vdd sg13_lv_pmos w=12u l=0.13u
xm2n out s1  vss vss sg13_lv_nmos w=8u l=0.13u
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
XF1 xbuf_q_s1 xbuf_q_g1 vss vss sg13_lv_nmos w=6e-06 l=1.3e-07 ng=6
XF2 xbuf_q_s1 xbuf_q_h1 vdd vdd sg13_lv_pmos w=1.2e-05 l=1.3e-07 ng=6
Cw0 xbuf_q_s1 out_q 1.2e-16
.ends qpll_quad
