detector and averager in the whole chain at 10 kb/s, carrier steps through the coil
.param fastonly=0 maxstep=20n
.include $ROOT/benches/fixtures/detector.sp
.end
