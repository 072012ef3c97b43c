rx100k_50mv whole chain at 100 kb/s, 50 mV peak at the detector, pattern segment 0110 after an 8-bit preamble
* The run goes 5 us past the tail chip. At ff the decision delay reached
* 2.7 us at 50 mV, and the delayed chip centres ran past a 130 us end.
.param vtarget=0.04875 fastlevel=1 stoptime=135u maxstep=1.5n
.param duty=0.5 toggle_one=1 toggle_two=2 halfbit=5u drift_from=74.9u drift_to=84.9u
.include $ROOT/ip/uluwa.sp
.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/pattern_0110_100k.sp
.include $ROOT/benches/fixtures/receiver.sp
.include $ROOT/benches/fixtures/chain.sp
.end
