range_change whole chain, fast toggled in quiet and in the tail of a pattern, 500 mV peak
.param vtarget=0.5125 fastlevel=0 stoptime=625u duty=0 toggle_one=10u toggle_two=327u
.param halfbit=5u drift_from=269.9u drift_to=279.9u
.include $ROOT/ip/uluwa.sp
.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/range_change_envelope.sp
.include $ROOT/benches/fixtures/receiver.sp
.include $ROOT/benches/fixtures/chain.sp
.end
