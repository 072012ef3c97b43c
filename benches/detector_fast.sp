detector and averager in the whole chain at 100 kb/s, carrier steps through the coil
.param fastlevel=1 halfbit=5u maxstep=1.5n
.include $ROOT/benches/fixtures/detector.sp
.end
