* -------------------------------------------------------------------------
* qpll_cml.sp  CML gain stage ahead of the output chains
* -------------------------------------------------------------------------
* One stage for each divider pair (I with Ib, Q with Qb). It isolates the
* divider's latch nodes from the chains and restores the swing that the
* divider loses at high input frequency: at slow and 9.2 GHz input the
* divider's outputs swing 0.38 V and this stage's 0.45 V. outp follows inp.

.subckt qpll_cml inp inn outp outn nbias vdd vss

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------
* 16/0.13 um, 2.1 um2 a side: 3.8 mV of offset (1 sigma), about 0.2 ps on
* the divider's differential edge of about 17 mV/ps at tt (review finding
* U4). A wider pair loads the divider, whose swing sets this stage's at
* slow.
xmp     outn   inp    tail   vss  sg13_lv_nmos w=16u  l=0.13u ng=8
xmn     outp   inn    tail   vss  sg13_lv_nmos w=16u  l=0.13u ng=8

* ---------------------------------------------------------------------------
* Tail and loads
* ---------------------------------------------------------------------------
* nbias comes from a diode at 8 uA/um, so the tail needs only about 0.19 V
* at slow, where the pair leaves it 0.2 V. The loads give a 0.5 V swing,
* which keeps the conducting input device saturated at every corner; the
* chains are AC-coupled, so the output's common mode does not matter.
xmt     tail   nbias  vss    vss  sg13_lv_nmos w=120u l=0.13u ng=30   $ 1 mA, 10x the diode
xrp     vdd    outp   vss         rppd w=2u l=3.9u                    $ 510 ohm
xrn     vdd    outn   vss         rppd w=2u l=3.9u

.ends qpll_cml
