range_change whole chain, fast toggled in quiet and in the tail of a pattern, 500 mV peak
.param vtarget=0.5125 fastlevel=0 stoptime=645u duty=0 toggle_one=10u toggle_two=147u
.param emf=5m steady=1 thr0=0.1
.include $ROOT/ip/uluwa.sp
.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/range_change_envelope.sp
.include $ROOT/benches/fixtures/chain.sp
.end
