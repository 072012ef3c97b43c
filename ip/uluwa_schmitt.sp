.subckt uluwa_schmitt vdd vss in out
* INPUT STACKS
* long channels hold the crowbar current near 10 nA while the preamp output slews
xmp1 p1 in vdd vdd sg13_lv_pmos w=0.3u l=4u
xmp2 mid in p1 vdd sg13_lv_pmos w=0.3u l=4u
xmn2 mid in n1 vss sg13_lv_nmos w=0.3u l=8u
xmn1 n1 in vss vss sg13_lv_nmos w=0.3u l=8u
* FEEDBACK
xmpf p1 mid vss vdd sg13_lv_pmos w=0.3u l=1u
xmnf n1 mid vdd vss sg13_lv_nmos w=0.3u l=1u
* OUTPUT INVERTER
xmpo out mid vdd vdd sg13_lv_pmos w=1u l=0.13u
xmno out mid vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
