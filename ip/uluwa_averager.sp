.subckt uluwa_averager vdd vss hold sig thr fast nbias ncasc nbias_sw ncasc_sw pbias pcasc pbias_sw pcasc_sw
* CARRIER FILTER
* 0.8 MOhm into the 0.1 pF preamp input puts the pole near 2 MHz
xfilter hold sig vss rhigh w=0.5u l=67.5u b=3

* MAIN RESISTOR
* 27 segments of 1 MOhm, so each end carries only one segment's capacitance
xmain1 hold main1 vss rhigh w=0.5u l=84u b=3
xmain2 main1 main2 vss rhigh w=0.5u l=84u b=3
xmain3 main2 main3 vss rhigh w=0.5u l=84u b=3
xmain4 main3 main4 vss rhigh w=0.5u l=84u b=3
xmain5 main4 main5 vss rhigh w=0.5u l=84u b=3
xmain6 main5 main6 vss rhigh w=0.5u l=84u b=3
xmain7 main6 main7 vss rhigh w=0.5u l=84u b=3
xmain8 main7 main8 vss rhigh w=0.5u l=84u b=3
xmain9 main8 main9 vss rhigh w=0.5u l=84u b=3
xmain10 main9 main10 vss rhigh w=0.5u l=84u b=3
xmain11 main10 main11 vss rhigh w=0.5u l=84u b=3
xmain12 main11 main12 vss rhigh w=0.5u l=84u b=3
xmain13 main12 main13 vss rhigh w=0.5u l=84u b=3
xmain14 main13 main14 vss rhigh w=0.5u l=84u b=3
xmain15 main14 main15 vss rhigh w=0.5u l=84u b=3
xmain16 main15 main16 vss rhigh w=0.5u l=84u b=3
xmain17 main16 main17 vss rhigh w=0.5u l=84u b=3
xmain18 main17 main18 vss rhigh w=0.5u l=84u b=3
xmain19 main18 main19 vss rhigh w=0.5u l=84u b=3
xmain20 main19 main20 vss rhigh w=0.5u l=84u b=3
xmain21 main20 main21 vss rhigh w=0.5u l=84u b=3
xmain22 main21 main22 vss rhigh w=0.5u l=84u b=3
xmain23 main22 main23 vss rhigh w=0.5u l=84u b=3
xmain24 main23 main24 vss rhigh w=0.5u l=84u b=3
xmain25 main24 main25 vss rhigh w=0.5u l=84u b=3
xmain26 main25 main26 vss rhigh w=0.5u l=84u b=3
xmain27 main26 thr vss rhigh w=0.5u l=84u b=3

* FIXED CAPACITOR
* 1.48 pF, about four bits with 27 MOhm at 100 kb/s
xthrcap thr vss cap_cmim w=31.4u l=31.4u

* PARKED CAPACITOR
* The 9/10 part keeps tracking hold through its own resistor while the
* switch is open, so a return to 10 kb/s starts from the present average.
* It hangs on hold rather than on thr, since from thr it would load the
* 100 kb/s average. With the switch closed the two resistors act in parallel.
xpark1 hold park1 vss rhigh w=0.5u l=84u b=3
xpark2 park1 park2 vss rhigh w=0.5u l=84u b=3
xpark3 park2 park3 vss rhigh w=0.5u l=84u b=3
xpark4 park3 park4 vss rhigh w=0.5u l=84u b=3
xpark5 park4 park5 vss rhigh w=0.5u l=84u b=3
xpark6 park5 park6 vss rhigh w=0.5u l=84u b=3
xpark7 park6 park7 vss rhigh w=0.5u l=84u b=3
xpark8 park7 park8 vss rhigh w=0.5u l=84u b=3
xpark9 park8 park9 vss rhigh w=0.5u l=84u b=3
xpark10 park9 park10 vss rhigh w=0.5u l=84u b=3
xpark11 park10 park11 vss rhigh w=0.5u l=84u b=3
xpark12 park11 park12 vss rhigh w=0.5u l=84u b=3
xpark13 park12 park13 vss rhigh w=0.5u l=84u b=3
xpark14 park13 park14 vss rhigh w=0.5u l=84u b=3
xpark15 park14 park15 vss rhigh w=0.5u l=84u b=3
xpark16 park15 park16 vss rhigh w=0.5u l=84u b=3
xpark17 park16 park17 vss rhigh w=0.5u l=84u b=3
xpark18 park17 park18 vss rhigh w=0.5u l=84u b=3
xpark19 park18 park19 vss rhigh w=0.5u l=84u b=3
xpark20 park19 park20 vss rhigh w=0.5u l=84u b=3
xpark21 park20 park21 vss rhigh w=0.5u l=84u b=3
xpark22 park21 park22 vss rhigh w=0.5u l=84u b=3
xpark23 park22 park23 vss rhigh w=0.5u l=84u b=3
xpark24 park23 park24 vss rhigh w=0.5u l=84u b=3
xpark25 park24 park25 vss rhigh w=0.5u l=84u b=3
xpark26 park25 park26 vss rhigh w=0.5u l=84u b=3
xpark27 park26 park vss rhigh w=0.5u l=84u b=3
* 13.3 pF, the 9/10 part
xparkcap park vss cap_cmim w=94.2u l=94.2u

* RANGE SWITCH
xinvp fastb fast vdd vdd sg13_lv_pmos w=0.3u l=1u
xinvn fastb fast vss vss sg13_lv_nmos w=0.3u l=1u
* Minimum NMOS, because its gate sits at vdd at 10 kb/s and tunnelling
* from a 0.15 um2 gate added 7 mV to the lift at ff and 70 C.
xswn thr fastb park vss sg13_lv_nmos w=0.15u l=0.13u
xswp thr fast park vdd sg13_lv_pmos w=0.3u l=0.5u

* LIFT
* About 0.4 nA into each resistor end from pbias, which the range does not
* scale. Each gives 10 mV across its own 27 MOhm, and both together give
* the same across the parallel pair at 10 kb/s. A 0.15u by 20u PMOS gives
* about 1/13 of a unit.
xliftthr thr pbias vdd vdd sg13_lv_pmos w=0.15u l=20u
xliftpark park pbias vdd vdd sg13_lv_pmos w=0.15u l=20u

* FAST BLEED
* A follower from thr draws more from hold at large carriers, so the fall to
* thr keeps pace with the rise at 0.5 V. It stays off at 100 mV, where thr
* is below its V_GS, so the slow fall that the doubler offset needs is kept.
xfollower hold thr follow vss sg13_lv_nmos w=2u l=0.5u
* 1 MOhm, and 0.2 MOhm beside it at 100 kb/s
xfollowslow follow vss vss rhigh w=0.5u l=84u b=3
xfollowfast follow followfoot vss rhigh w=0.5u l=34.3u b=1
xfollowswitch followfoot fast vss vss sg13_lv_nmos w=1u l=0.5u
.ends
