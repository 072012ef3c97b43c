range_quiet_start whole chain, fast raised in quiet, 26-bit preamble and pattern at 100 kb/s, 500 mV peak
.param vtarget=0.5125 fastlevel=0 stoptime=330u maxstep=1.5n duty=0 toggle_one=10u toggle_two=1
.param halfbit=5u drift_from=269.9u drift_to=279.9u
.include $ROOT/ip/uluwa.sp
.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/pattern_quiet_start_100k.sp
.include $ROOT/benches/fixtures/receiver.sp
.include $ROOT/benches/fixtures/chain.sp
.end
