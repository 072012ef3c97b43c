rx10k_100mv whole chain at 10 kb/s, 100 mV peak at the detector, pattern segment 0110
.param vtarget=0.0975 fastlevel=0 stoptime=500u maxstep=20n
.param duty=0.5 toggle_one=1 toggle_two=2 halfbit=50u drift_from=49.9u drift_to=149.9u
.include $ROOT/ip/uluwa.sp
.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/pattern_0110_10k.sp
.include $ROOT/benches/fixtures/receiver.sp
.include $ROOT/benches/fixtures/chain.sp
.end
