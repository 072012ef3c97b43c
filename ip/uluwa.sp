.subckt uluwa vdd vss rf_in iref fast dout
* iref is the bias master's own diode (nbias in the leaves)

* BLOCKS
xbias vdd vss iref fast fast_b ncasc pbias pcasc uluwa_bias
xdetector vdd vss rf_in hold fast fast_b iref ncasc pbias pcasc uluwa_detector
xaverager vdd vss hold sig thr park fast fast_b iref ncasc pbias pcasc uluwa_averager
xpreamp vdd vss sig thr out fast fast_b iref ncasc pbias pcasc uluwa_preamp
xschmitt vdd vss out dout fast iref ncasc uluwa_schmitt

* ESTIMATED WIRE LOADS
* Estimates of the wiring between the blocks, about 0.1 fF/um on the
* planned floorplan. The drawn leaves carry their own wiring in their
* extraction. These stay until the macro is assembled and extracted.
cwire_hold hold vss 5f
cwire_sig sig vss 3f
cwire_thr thr vss 5f
cwire_out out vss 3f
cwire_dout dout vss 10f
cwire_iref iref vss 10f
cwire_fast fast vss 10f
.ends
