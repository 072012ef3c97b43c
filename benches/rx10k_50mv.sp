rx10k_50mv whole chain at 10 kb/s, 50 mV peak at the detector, pattern segment 0110
* target peak sits inside the row's window, well clear of both ends
.param vtarget=0.04875 fastlevel=0 stoptime=500u
.param emf=5m steady=1 thr0=0.1
.include $ROOT/ip/uluwa.sp
.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/pattern_0110_10k.sp
.include $ROOT/benches/fixtures/chain.sp
.end
