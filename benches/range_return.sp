range_return whole chain, fast cleared 12 us after settled 100 kb/s data, two bits at 10 kb/s, 500 mV peak
.param vtarget=0.5125 fastlevel=1 stoptime=310u maxstep=20n duty=0.5 toggle_one=12u toggle_two=1
.param halfbit=5u drift_from=4.9u drift_to=9.9u
* The start is the settled level of 100 kb/s Manchester data at the crest of
* a high chip, as in the rx100k benches. Only half-bit errors are read, so
* the whole run takes the 10 kb/s step.
.include $ROOT/ip/uluwa.sp
.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/pattern_return_10k.sp
.include $ROOT/benches/fixtures/receiver.sp
.include $ROOT/benches/fixtures/chain.sp
.end
