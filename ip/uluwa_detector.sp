.subckt uluwa_detector vdd vss rf_in hold fast fast_b nbias ncasc pbias pcasc
* COUPLING
* 2.9 pF, large against the diodes' own capacitance on X. Top plate on X
* and the Metal5 bottom plate on the driven rf_in, so that the bottom
* plate's 20 fF to substrate does not load X.
xcouple x rf_in cap_cmim w=44u l=44u

* CLAMP M1 AND ITS REPLICA
* Replica and clamp share one finger geometry, so the clamp's reverse
* current is 40 times the replica's 5 nA (50 nA at 100 kb/s).
xclampsource clampgate pbias vdd vdd sg13_lv_pmos w=0.5u l=5u
xclampsourcesw clampmid pbias vdd vdd sg13_lv_pmos w=4.5u l=5u ng=9
xclampswitch clampgate fast_b clampmid vdd sg13_lv_pmos w=0.3u l=1u
xclampreplica clampgate clampgate vss vss sg13_lv_nmos w=0.5u l=0.5u
xclamp x clampgate vss vss sg13_lv_nmos w=20u l=0.5u ng=40
* 1 pF. Without it the clamp's gate overlap couples the swing of X into
* its gate at 0.5 V peak, and the gate sits 0.1 V low on average.
xclampdecouple clampgate vss cap_cmim w=26u l=26u

* SERIES M2 AND ITS REPLICA
* A PMOS series device with its gate one V_SG below hold cannot conduct at
* 100 mV peak, because its gate would have to sit below vss. M2 is an NMOS
* whose gate is coupled to X and held one replica V_GS above it, so it acts
* as a diode from X to hold with a lowered threshold. Coupling to X rather
* than rf_in also carries the clamp's level shift at carrier start.
xseriessource seriesgate pbias vdd vdd sg13_lv_pmos w=0.5u l=5u
xseriessourcesw seriesmid pbias vdd vdd sg13_lv_pmos w=4.5u l=5u ng=9
xseriesswitch seriesgate fast_b seriesmid vdd sg13_lv_pmos w=0.3u l=1u
xseriesreplica seriesgate seriesgate x vss sg13_lv_nmos w=0.5u l=0.5u
* 1.5 pF, thirty times the gate load, so the gate follows X closely. At
* 0.49 pF the drawn gate's 12 fF of wiring to other nets took the steady
* margins at ff below 7 mV. The bottom plate goes on X, which the coupling
* capacitor drives.
xgatecouple seriesgate x cap_cmim w=32u l=32u
* 20 fingers of 0.5u by 0.5u to keep X's load small
xseries x seriesgate hold vss sg13_lv_nmos w=10u l=0.5u ng=20

* BLEED
* Uncascoded, because hold sits below 0.1 V at the smallest carrier.
* 30 nA, plus 70 nA at 100 kb/s. M2's reverse current and the averager's
* fast bleed add to it while the carrier is off.
xbleed hold nbias vss vss sg13_lv_nmos w=0.9u l=80u ng=6
xbleedsw bleedmid nbias vss vss sg13_lv_nmos w=2.1u l=80u ng=14
* wide and short, so hold keeps its headroom at the smallest carrier
xbleedswitch hold fast bleedmid vss sg13_lv_nmos w=1u l=0.5u

* HOLD CAPACITOR
* 0.21 pF. The preamp's sig input behind the carrier filter, the resistor
* ends and M2 already put 0.75 pF on hold at 10 kb/s and 1.7 pF at 100 kb/s.
* With 0.79 pF here the whole node came to 1.6 and 2.5 pF. Without any,
* hold at 100 mV fell 3 mV at ff and the steady margin with it.
xhold hold vss cap_cmim w=12u l=12u
.ends
