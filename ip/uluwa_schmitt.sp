.subckt uluwa_schmitt vdd vss in out fast nbias ncasc
* INPUT STACKS
* short enough to keep the gate load near 20 fF on the preamp's high-impedance output
xmp1 p1 in vdd vdd sg13_lv_pmos w=0.3u l=1u
xmp2 mid in p1 vdd sg13_lv_pmos w=0.3u l=1u
xmn2 pulldown in n1 vss sg13_lv_nmos w=0.15u l=2u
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

* RANGE HOLD-OFF
* Raising fast steps every preamp section tenfold, and out sits at the
* supply for up to 1.5 us while the summer mirror recharges, with no
* carrier. While ready is low, mid is held high and the input stack is cut
* from it, so dout stays low. Clearing fast pulls out low, so only the
* rising edge is held off.
xholdrelease mid ready pulldown vss sg13_lv_nmos w=0.3u l=0.13u
xholdpull mid ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* SETTLE TIMER
* One 5 nA unit of the bias discharges about 54 fF on settle, so the
* hold-off lasts 5 to 8 us at the three main corners on the schematic,
* longer when drawn. It follows the reference current and cmim more than
* the MOS corner. The NMOS here and in the ready gate are minimum
* devices. Drawn 0.3 um by 0.5 um to 1 um they added 5.5 nA to the
* 10 kb/s sleep current at ff and 70 C, against 0.5 nA.
xsettlereset settle fast vdd vdd sg13_lv_pmos w=0.3u l=1u
xsettleswitch settle fast settlefoot vss sg13_lv_nmos w=0.15u l=0.13u
xsettlesink settlefoot nbias vss vss sg13_lv_nmos w=0.15u l=80u
xsettlecap settle vss cap_cmim w=6u l=6u

* POWER-UP TIMER
* wake rides up with the supply on its capacitor and holds ready low in both
* ranges. One cascoded bias unit discharges it, so the timer starts only
* once nbias and ncasc, the last line up, carry current. On 0.29 pF it then
* lasts about 30 us, which covers hold falling below thr and out coming
* down at 10 kb/s.
xwakecap wake vdd cap_cmim w=14u l=14u
xwakecasc wake ncasc wakefoot vss sg13_lv_nmos w=0.15u l=10u
xwakesink wakefoot nbias vss vss sg13_lv_nmos w=0.15u l=80u

* READY GATE
* low while wake is high, or while fast and settle are both high
xreadyp3 readytop wake vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xreadyp1 ready fast readytop vdd sg13_lv_pmos w=0.3u l=0.5u
xreadyp2 ready settle readytop vdd sg13_lv_pmos w=0.3u l=0.5u
xreadyn1 ready fast readymid vss sg13_lv_nmos w=0.15u l=0.13u
xreadyn2 readymid settle vss vss sg13_lv_nmos w=0.15u l=0.13u
xreadyn3 ready wake vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
