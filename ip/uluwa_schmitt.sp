.subckt uluwa_schmitt vdd vss in out
* INPUT STACKS
* short enough to keep the gate load near 20 fF on the preamp's high-impedance output
xmp1 p1 in vdd vdd sg13_lv_pmos w=0.3u l=1u
xmp2 mid in p1 vdd sg13_lv_pmos w=0.3u l=1u
xmn2 mid in n1 vss sg13_lv_nmos w=0.15u l=2u
xmn1 n1 in vss vss sg13_lv_nmos w=0.15u l=2u

* FEEDBACK
* The channel length sets the hysteresis, about 155 mV at l=3.25u (310 mV at 1u,
* 70 mV at 8u). At l=3u it reached 202 mV at ss, 0 C and 1.32 V.
xmpf p1 mid vss vdd sg13_lv_pmos w=0.15u l=3.25u
xmnf n1 mid vdd vss sg13_lv_nmos w=0.15u l=3.25u

* OUTPUT INVERTER
* drives one kit inverter and the dout wire
xmpo out mid vdd vdd sg13_lv_pmos w=1u l=0.13u
xmno out mid vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
