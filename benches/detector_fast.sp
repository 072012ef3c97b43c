detector and averager in the whole chain at 100 kb/s, carrier steps through the coil
.param fastonly=1 maxstep=1.5n
.include $ROOT/benches/fixtures/detector.sp
.end
