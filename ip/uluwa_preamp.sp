.subckt uluwa_preamp vdd vss inp inn out fast fast_b nbias ncasc pbias pcasc
* NMOS PAIRS
* Input stage after "An Adaptive Biased Single-Stage CMOS Operational
* Amplifier with a Novel Rail-to-Rail Constant-gm Input Stage", section 2.
* W/L 1/4 keeps the pairs near weak inversion at 100 nA a device and puts
* VGS near 0.2 V, so they reach VDD - 0.1 V with the drains at the summer
xmn1 top_left inp tail_n1 vss sg13_lv_nmos w=2u l=8u ng=2
xmn2 top_right inn tail_n1 vss sg13_lv_nmos w=2u l=8u ng=2
xmn3 top_left inp tail_n2 vss sg13_lv_nmos w=2u l=8u ng=2
xmn4 top_right inn tail_n2 vss sg13_lv_nmos w=2u l=8u ng=2
* STEALING PAIRS
* A stealing pair whose tail source cannot deliver its 25% surplus sits with
* nearly VDD across its gate oxide. Drawn as large as the main pairs, MP6
* tunnelled 2.4 nA into thr in quiet, six times the lift. They are small
* short devices instead, sized on the gm sweep so the takeover still meets
* the IN1 knee. Their drains reach no output, so their mismatch adds no offset.
* MN5-6, drains on the MP3-4 tail
xmn5 tail_p2 inp tail_n3 vss sg13_lv_nmos w=1u l=1u
xmn6 tail_p2 inn tail_n3 vss sg13_lv_nmos w=1u l=1u

* PMOS PAIRS
* (W/L)p = 3.3 (W/L)n. At 2.2 the PMOS pairs gave 14% less gm than the NMOS
* pairs at 100 nA, where both sit in moderate inversion.
xmp1 bottom_left inp tail_p1 vdd sg13_lv_pmos w=6.6u l=8u ng=2
xmp2 bottom_right inn tail_p1 vdd sg13_lv_pmos w=6.6u l=8u ng=2
xmp3 bottom_left inp tail_p2 vdd sg13_lv_pmos w=6.6u l=8u ng=2
xmp4 bottom_right inn tail_p2 vdd sg13_lv_pmos w=6.6u l=8u ng=2
* MP5-6, drains on the MN3-4 tail
xmp5 tail_n2 inp tail_p3 vdd sg13_lv_pmos w=0.9u l=1u
xmp6 tail_n2 inn tail_p3 vdd sg13_lv_pmos w=0.9u l=1u
* MP5-6 CATCH
* IP3's surplus has nowhere to go while MP5-6 empty the MN3-4 tail, so
* tail_n2 and tail_p3 rose to the supply and MP6 tunnelled 0.26 nA into
* thr at ff, 70 C, a third of the quiet lift. These take the surplus to
* vss once tail_n2 climbs a V_SG above the inputs, which holds tail_p3
* near 0.45 V. They stay off whenever MN3-4 conduct.
xcatch_left vss inp tail_n2 vdd sg13_lv_pmos w=0.5u l=1u
xcatch_right vss inn tail_n2 vdd sg13_lv_pmos w=0.5u l=1u

* NMOS TAILS
* Every 9-unit section keeps its gate on the bias line and is switched in
* its drain path, so raising fast moves no charge on nbias or ncasc. An off
* section's drain falls to vss, and the switch above it then sits with a
* negative VGS and leaks a few pA.
* IN1, 4 units, uncascoded for a soft knee
xin1 tail_n1 nbias vss vss sg13_lv_nmos w=0.6u l=80u ng=4
xin1_sw in1_mid_sw nbias vss vss sg13_lv_nmos w=5.4u l=80u ng=36
xin1_switch tail_n1 fast in1_mid_sw vss sg13_lv_nmos w=0.3u l=1u

* IN2, 4 units
xin2 in2_mid nbias vss vss sg13_lv_nmos w=0.6u l=80u ng=4
xin2_casc tail_n2 ncasc in2_mid vss sg13_lv_nmos w=0.6u l=10u ng=4
xin2_sw in2_mid_sw nbias vss vss sg13_lv_nmos w=5.4u l=80u ng=36
xin2_switch in2_top_sw fast in2_mid_sw vss sg13_lv_nmos w=0.3u l=1u
xin2_casc_sw tail_n2 ncasc in2_top_sw vss sg13_lv_nmos w=5.4u l=10u ng=36

* IN3, 5 units, 25% above IP2 so that MN5-6 empty the MP3-4 tail
xin3 in3_mid nbias vss vss sg13_lv_nmos w=0.75u l=80u ng=5
xin3_casc tail_n3 ncasc in3_mid vss sg13_lv_nmos w=0.75u l=10u ng=5
xin3_sw in3_mid_sw nbias vss vss sg13_lv_nmos w=6.75u l=80u ng=45
xin3_switch in3_top_sw fast in3_mid_sw vss sg13_lv_nmos w=0.3u l=1u
xin3_casc_sw tail_n3 ncasc in3_top_sw vss sg13_lv_nmos w=6.75u l=10u ng=45

* PMOS TAILS
* IP1, 4 units, uncascoded
xip1 tail_p1 pbias vdd vdd sg13_lv_pmos w=2u l=5u ng=4
xip1_sw ip1_mid_sw pbias vdd vdd sg13_lv_pmos w=18u l=5u ng=36
xip1_switch tail_p1 fast_b ip1_mid_sw vdd sg13_lv_pmos w=0.6u l=1u

* IP2, 4 units
xip2 ip2_mid pbias vdd vdd sg13_lv_pmos w=2u l=5u ng=4
xip2_casc tail_p2 pcasc ip2_mid vdd sg13_lv_pmos w=4u l=1.25u ng=4
xip2_sw ip2_mid_sw pbias vdd vdd sg13_lv_pmos w=18u l=5u ng=36
xip2_switch ip2_top_sw fast_b ip2_mid_sw vdd sg13_lv_pmos w=0.6u l=1u
xip2_casc_sw tail_p2 pcasc ip2_top_sw vdd sg13_lv_pmos w=36u l=1.25u ng=36

* IP3, 5 units, 25% above IN2
xip3 ip3_mid pbias vdd vdd sg13_lv_pmos w=2.5u l=5u ng=5
xip3_casc tail_p3 pcasc ip3_mid vdd sg13_lv_pmos w=5u l=1.25u ng=5
xip3_sw ip3_mid_sw pbias vdd vdd sg13_lv_pmos w=22.5u l=5u ng=45
xip3_switch ip3_top_sw fast_b ip3_mid_sw vdd sg13_lv_pmos w=0.6u l=1u
xip3_casc_sw tail_p3 pcasc ip3_top_sw vdd sg13_lv_pmos w=45u l=1.25u ng=45

* SUMMER TOP SOURCES
* 10 units, the largest NMOS-pair current (40 nA) plus 10 nA for the cascode
xtop_left top_left pbias vdd vdd sg13_lv_pmos w=5u l=5u ng=10
xtop_left_sw top_left_mid_sw pbias vdd vdd sg13_lv_pmos w=45u l=5u ng=90
xtop_left_switch top_left fast_b top_left_mid_sw vdd sg13_lv_pmos w=1u l=1u
xtop_right top_right pbias vdd vdd sg13_lv_pmos w=5u l=5u ng=10
xtop_right_sw top_right_mid_sw pbias vdd vdd sg13_lv_pmos w=45u l=5u ng=90
xtop_right_switch top_right fast_b top_right_mid_sw vdd sg13_lv_pmos w=1u l=1u

* SUMMER CASCODES
* The folding nodes must sit lower than pcasc would put them, or the NMOS
* pairs lose their drain voltage at a common mode of VDD - 0.1 V. The gate
* line is a unit source diode over a wide cascode diode, and the folding
* devices run 20 times denser than that diode, about 0.1 V more VSG.
* The line's current rises fourfold at 100 kb/s against tenfold in the
* folding devices. Tenfold puts the NMOS drains too low at ss, and a fixed
* line leaves the top sources at 60 mV VDS at ff.
xfold_bias_top fold_bias_mid fold_bias_mid vdd vdd sg13_lv_pmos w=0.5u l=5u
xfold_bias fold_bias fold_bias fold_bias_mid vdd sg13_lv_pmos w=10u l=1.25u ng=10
xfold_bias_sink fold_bias nbias vss vss sg13_lv_nmos w=0.15u l=80u
xfold_bias_sink_sw fold_bias_mid_sw nbias vss vss sg13_lv_nmos w=0.45u l=80u ng=3
xfold_bias_switch fold_bias_top_sw fast fold_bias_mid_sw vss sg13_lv_nmos w=0.3u l=1u
xfold_bias_casc_sw fold_bias ncasc fold_bias_top_sw vss sg13_lv_nmos w=0.45u l=10u ng=3
xfold_left mirror fold_bias top_left vdd sg13_lv_pmos w=4u l=1.25u ng=4
xfold_right out fold_bias top_right vdd sg13_lv_pmos w=4u l=1.25u ng=4

* OUTPUT CLAMP
* A weak device from out to vss, gated like the fold devices, takes the
* folding current once out comes within about 0.1 V of the supply. Without
* it out rose to the supply, pulled top_right and its 9-unit drains up with
* it, and the next fall waited while the signal current pulled them back,
* 0.5 us at ss with the core extracted. A clamp as wide as the fold device
* made the falls faster than the rises and shortened 100 mV pulses at ff.
xclamp_out vss fold_bias out vdd sg13_lv_pmos w=0.3u l=5u

* SUMMER MIRROR
* Self-cascoded on one gate line. The sink is long and the cascode wide,
* so the sink drains sit near 0.13 V and the PMOS pairs keep their drain
* headroom down to a common mode of 0 V. 40 um2 a sink for offset.
* Not sectioned, since no bias line sets it. Its drains sit at 0.22 to
* 0.33 V at 100 kb/s, still below the PMOS sources.
xcasc_left mirror mirror bottom_left vss sg13_lv_nmos w=4u l=2u ng=2
xcasc_right out mirror bottom_right vss sg13_lv_nmos w=4u l=2u ng=2
xsink_left bottom_left mirror vss vss sg13_lv_nmos w=1u l=40u
xsink_right bottom_right mirror vss vss sg13_lv_nmos w=1u l=40u
.ends
