detector and averager in the whole chain at 10 kb/s, carrier steps through the coil
.param fastonly=0
.include $ROOT/benches/fixtures/detector.sp
.end
