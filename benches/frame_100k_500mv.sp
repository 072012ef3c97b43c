frame_100k_500mv whole chain from quiet, 26-bit preamble and wake pattern C5A9 at 100 kb/s, 0.5 V peak
.param vtarget=0.5125 fastlevel=1 stoptime=435u maxstep=1.5n duty=0 toggle_one=1 toggle_two=2
.param halfbit=5u drift_from=4.9u drift_to=9.9u
* The run stops at the end of the tail chip. chain.sp prints thr_drift_mv,
* which no row reads here, so drift_from and drift_to are only set to the
* ends of the two lead chips to keep its measures valid.
.include $ROOT/ip/uluwa.sp
.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/pattern_frame_100k.sp
.include $ROOT/benches/fixtures/receiver.sp
.include $ROOT/benches/fixtures/chain.sp
.end
