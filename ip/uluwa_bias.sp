.subckt uluwa_bias vdd vss nbias fast fast_b ncasc pbias pcasc
* nbias is the reference pin itself, 50 nA from the host into a 10-unit diode.
* Every line carries 5 nA a unit and stays at its bias in both ranges. The
* blocks switch their 9-unit sections in the drain path with fast and fast_b,
* so a range change moves no charge on a gate line.
* Unit sink sg13_lv_nmos w=0.15u l=80u, unit source sg13_lv_pmos w=0.5u l=5u,
* one finger a unit. Cascodes are sg13_lv_nmos w=0.15u l=10u and sg13_lv_pmos
* w=1u l=1.25u a unit. Blocks copy these geometries so that their mirror
* outputs track the masters.

* NMOS MASTER
* Long and narrow because this kit's lv NMOS threshold is low. At 5 nA the
* unit then sits near VGS = 0.26 V instead of 0.13 V.
xmaster nbias nbias vss vss sg13_lv_nmos w=1.5u l=80u ng=10

* PMOS MASTER
* 2 units through an uncascoded sink, so no second operating point exists
xpsink pbias nbias vss vss sg13_lv_nmos w=0.3u l=80u ng=2
xpmaster pbias pbias vdd vdd sg13_lv_pmos w=1u l=5u ng=2

* NMOS CASCODE LINE
* unit-density foot puts the sink drains one unit VGS above vss
xncsrc ncasc pbias vdd vdd sg13_lv_pmos w=2u l=5u ng=4
xncdiode ncasc ncasc nclow vss sg13_lv_nmos w=0.6u l=10u ng=4
xncfoot nclow nclow vss vss sg13_lv_nmos w=0.6u l=80u ng=4

* PMOS CASCODE LINE
xpcsink pcasc nbias vss vss sg13_lv_nmos w=0.6u l=80u ng=4
xpcdiode pcasc pcasc pchigh vdd sg13_lv_pmos w=4u l=1.25u ng=4
xpcfoot pchigh pchigh vdd vdd sg13_lv_pmos w=2u l=5u ng=4

* START-UP
* On the 50 nA reference alone nbias takes about 100 us to charge its gates
* and ncasc follows 50 us later. start rides up with the supply on its
* capacitor and turns the kick devices on, and two master units discharge
* it as nbias reaches its level. The pull-downs end on nbias, not vss, so
* that every kick device sits with its gate below its source once start is
* low. A 0.15 um NMOS at zero gate-source voltage leaks 1 to 4 nA at ff and
* 70 C, against the 10 nA of the pbias branch.
xstartcap start vdd cap_cmim w=6u l=6u
* followers from vdd
xkicknbias vdd start nbias vss sg13_lv_nmos w=0.15u l=4u
xkickncasc vdd start ncasc vss sg13_lv_nmos w=0.15u l=4u
* PMOS lines pulled down into nbias
xkickpbias pbias start nbias vss sg13_lv_nmos w=0.15u l=4u
xkickpcasc pcasc start nbias vss sg13_lv_nmos w=0.15u l=4u
* master units, so the kick ends near nbias's level at every corner
xstartsense start nbias vss vss sg13_lv_nmos w=0.3u l=80u ng=2

* RANGE LOGIC
xinvp fast_b fast vdd vdd sg13_lv_pmos w=0.3u l=1u
xinvn fast_b fast vss vss sg13_lv_nmos w=0.3u l=1u
.ends
