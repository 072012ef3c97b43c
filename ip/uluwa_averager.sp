.subckt uluwa_averager vdd vss hold sig thr park fast fast_b nbias ncasc pbias pcasc
* CARRIER FILTER
* 52 kOhm into the preamp's sig input puts the pole near 2 MHz. That input
* is about 1.5 pF while the PMOS pairs conduct near ground. Sized for 0.1 pF,
* the pole fell to 0.15 MHz and its lag, larger on the rise because the
* crossing sits high on the swing, made 100 kb/s pulses 16% short.
xfilter hold sig vss rhigh w=0.5u l=16u

* MAIN RESISTOR
* 27 segments of 1 MOhm, so each end carries only one segment's capacitance.
* Both strings are written out in full and must stay alike segment by segment.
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

* DIVIDER
* The threshold sits at 0.73 of the mean in both ranges. Under a steady
* carrier it then settles below hold, so dout stays high, and at 100 mV peak
* it crosses lower on the tank envelope, where the doubler's output is
* strongly nonlinear in the carrier. The divider hangs on the middle of the
* main resistor, so the lift still sees most of the string.
xdivide1 main13 divide1 vss rhigh w=0.5u l=490u b=3
xdivide2 divide1 divide2 vss rhigh w=0.5u l=490u b=3
xdivide3 divide2 divide3 vss rhigh w=0.5u l=490u b=3
xdivide4 divide3 divide4 vss rhigh w=0.5u l=490u b=3
xdivide5 divide4 divide5 vss rhigh w=0.5u l=490u b=3
xdivide6 divide5 vss vss rhigh w=0.5u l=490u b=3

* FIXED CAPACITOR
* 0.76 pF. The preamp's thr input adds about 0.7 pF at 100 kb/s bias, and
* with 1.48 pF here the 100 kb/s time constant came to six bits.
xthrcap thr vss cap_cmim w=22.5u l=22.5u

* PARKED STRING
* At 100 kb/s the 9/10 part keeps tracking hold through its own resistor,
* so a return to 10 kb/s starts from the present average. It hangs on hold
* rather than on thr, since from thr it would load the 100 kb/s average. At
* 10 kb/s the park switch cuts it off, or the two strings would act in
* parallel and halve the time constant.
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
xpark27 park26 parkfoot vss rhigh w=0.5u l=84u b=3
xparkswn parkfoot fast park vss sg13_lv_nmos w=0.15u l=0.13u
xparkswp parkfoot fast_b park vdd sg13_lv_pmos w=0.3u l=0.5u
* 14 pF, so that with the preamp's input the whole is ten times the 100 kb/s node.
* It also sets the 10 kb/s time constant, which spreads 2.38 to 1 over the
* corners against a window of 2.42 to 1, so the size centres it in the window.
xparkcap park vss cap_cmim w=95.9u l=95.9u

* RANGE SWITCH
* Minimum NMOS, because its gate sits at vdd at 10 kb/s and tunnelling
* from a 0.15 um2 gate added 7 mV to the lift at ff and 70 C.
xswn thr fast_b park vss sg13_lv_nmos w=0.15u l=0.13u
xswp thr fast park vdd sg13_lv_pmos w=0.3u l=0.5u

* LIFT REFERENCE
* The lift current is a voltage across rhigh, so the lift, that current
* across the string, follows the ratio of two rhigh values and not the
* resistor corner. A Widlar source on nbias puts n U_T ln of the density
* ratio across 9 MOhm. It runs near 7 nA at eight unit fingers.
xliftwidlar liftgate nbias liftsource vss sg13_lv_nmos w=1.2u l=80u ng=8
xliftdegenerate1 liftsource liftdeg1 vss rhigh w=0.5u l=84u b=3
xliftdegenerate2 liftdeg1 liftdeg2 vss rhigh w=0.5u l=84u b=3
xliftdegenerate3 liftdeg2 liftdeg3 vss rhigh w=0.5u l=84u b=3
xliftdegenerate4 liftdeg3 liftdeg4 vss rhigh w=0.5u l=84u b=3
xliftdegenerate5 liftdeg4 liftdeg5 vss rhigh w=0.5u l=84u b=3
xliftdegenerate6 liftdeg5 liftdeg6 vss rhigh w=0.5u l=84u b=3
xliftdegenerate7 liftdeg6 liftdeg7 vss rhigh w=0.5u l=84u b=3
xliftdegenerate8 liftdeg7 liftdeg8 vss rhigh w=0.5u l=84u b=3
xliftdegenerate9 liftdeg8 vss vss rhigh w=0.5u l=84u b=3
xliftdiode liftgate liftgate vdd vdd sg13_lv_pmos w=0.5u l=5u

* LIFT
* 1/26 of the reference branch into each resistor end, about 0.27 nA. At
* 10 kb/s the parked lift runs through its own string into hold. At 1/32
* the lift met 7 mV at ss only with the preamp's input current added, which
* grew fivefold at ff and took the lift to 11.5 mV there.
xliftthr thr liftgate vdd vdd sg13_lv_pmos w=0.5u l=130u
xliftpark parkfoot liftgate vdd vdd sg13_lv_pmos w=0.5u l=130u

* FAST BLEED
* A follower draws more from hold at large carriers, so the fall to thr
* keeps pace with the rise at 0.5 V. It stays nearly off at 100 mV, where
* its gate is below V_GS. Its gate is on the parked capacitor, the divided
* threshold at 10 kb/s and the full mean at 100 kb/s, so the 10 kb/s
* resistor is the smaller one. The wide device keeps V_GS low for the
* divided gate at ss, 0 C.
xfollower hold park follow vss sg13_lv_nmos w=8u l=2u ng=4
* 0.5 MOhm, and 0.15 MOhm beside it at 100 kb/s. At 100 mV the follower is
* in weak inversion and these hardly set its current, so the small resistor
* speeds the 0.5 V fall alone.
xfollowslow follow vss vss rhigh w=0.5u l=42u b=3
xfollowfast follow followfoot vss rhigh w=0.5u l=25.7u b=1
xfollowswitch followfoot fast vss vss sg13_lv_nmos w=1u l=0.5u
.ends
