rx100k_500mv whole chain at 100 kb/s, 500 mV peak at the detector, pattern segment 0110 after an 8-bit preamble
.param vtarget=0.5125 fastlevel=1 stoptime=130u maxstep=1.5n
.param duty=0.5 toggle_one=1 toggle_two=2 halfbit=5u drift_from=74.9u drift_to=84.9u
.include $ROOT/ip/uluwa.sp
.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/pattern_0110_100k.sp
.include $ROOT/benches/fixtures/receiver.sp
.include $ROOT/benches/fixtures/chain.sp
.end
