* buf_fingers.sp  schematic of the extracted two-stage buffer case
.subckt buf_unit in mid vdd vss
xmn1  mid in  vss vss sg13_lv_nmos w=2u l=0.13u ng=2   $ two instances, so two mismatch draws
xmn2  mid in  vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp   mid in  vdd vdd sg13_lv_pmos w=2u l=0.13u
xmk   keep in vss vss sg13_lv_nmos w=1u l=0.13u   $ inner net, named through the instance
.ends buf_unit

.subckt buf_fingers in out vdd vss
xu    in  mid vdd vss buf_unit
xmn   out mid vss vss sg13_lv_nmos w=1u
+ l=0.26u
xmp   out mid vdd vdd sg13_lv_pmos w=2u l=0.13u
xmd   out vss vss vss sg13_lv_nmos w=1u l=0.13u
xc    out tail cap_cmim w=4u l=4u
.ends buf_fingers
