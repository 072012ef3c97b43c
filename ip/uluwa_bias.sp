.subckt uluwa_bias vdd vss nbias fast ncasc nbias_sw ncasc_sw pbias pcasc pbias_sw pcasc_sw
* nbias is the reference pin itself, 50 nA from the host into a 10-unit diode.
* Every line carries 5 nA a unit. The _sw lines equal their plain twins at
* 100 kb/s and sit at the off rail at 10 kb/s.
* Unit sink sg13_lv_nmos w=0.15u l=80u, unit source sg13_lv_pmos w=0.5u l=5u,
* one finger a unit. Cascodes are sg13_lv_nmos w=0.15u l=10u and sg13_lv_pmos
* w=1u l=1.25u a unit. Blocks copy these geometries so that their mirror
* outputs track the masters.

* NMOS MASTER
* Long and narrow because this kit's lv NMOS threshold is low. At 5 nA the
* unit then sits near VGS = 0.26 V instead of 0.13 V, so an off section leaks less.
xmaster nbias nbias vss vss sg13_lv_nmos w=1.5u l=80u ng=10

* PMOS MASTER
* 2 units through an uncascoded sink, so no second operating point exists
xpsink pbias nbias vss vss sg13_lv_nmos w=0.3u l=80u ng=2
xpmaster pbias pbias vdd vdd sg13_lv_pmos w=1u l=5u ng=2

* NMOS CASCODE LINE
* unit-density foot puts the sink drains one unit VGS above vss
* 4 units so the off pass device's leakage barely moves the line
xncsrc ncasc pbias vdd vdd sg13_lv_pmos w=2u l=5u ng=4
xncdiode ncasc ncasc nclow vss sg13_lv_nmos w=0.6u l=10u ng=4
xncfoot nclow nclow vss vss sg13_lv_nmos w=0.6u l=80u ng=4

* PMOS CASCODE LINE
xpcsink pcasc nbias vss vss sg13_lv_nmos w=0.6u l=80u ng=4
xpcdiode pcasc pcasc pchigh vdd sg13_lv_pmos w=4u l=1.25u ng=4
xpcfoot pchigh pchigh vdd vdd sg13_lv_pmos w=2u l=5u ng=4

* RANGE LOGIC
xinvp fast_b fast vdd vdd sg13_lv_pmos w=0.3u l=1u
xinvn fast_b fast vss vss sg13_lv_nmos w=0.3u l=1u

* SWITCHED LINES
* Single pass devices, each on the side that passes its line's level. An on
* NMOS pass of w=0.15u l=40u draws 18 nA of gate current at ff and 70 C,
* so the passes are short and narrow, and their off leakage stays near 1%
* of the line's current.
xnbpass nbias fast nbias_sw vss sg13_lv_nmos w=0.15u l=2u
xnboff nbias_sw fast_b vss vss sg13_lv_nmos w=0.15u l=4u
xncpass ncasc fast ncasc_sw vss sg13_lv_nmos w=0.15u l=2u
xncoff ncasc_sw fast_b vss vss sg13_lv_nmos w=0.15u l=4u
xpbpass pbias fast_b pbias_sw vdd sg13_lv_pmos w=0.15u l=4u
xpboff pbias_sw fast vdd vdd sg13_lv_pmos w=0.15u l=4u
xpcpass pcasc fast_b pcasc_sw vdd sg13_lv_pmos w=0.15u l=4u
xpcoff pcasc_sw fast vdd vdd sg13_lv_pmos w=0.15u l=4u
.ends
