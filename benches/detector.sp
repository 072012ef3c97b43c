detector and averager in the whole chain at 10 kb/s, carrier steps through the coil
.param fastlevel=0 halfbit=50u maxstep=20n
.include $ROOT/benches/fixtures/detector.sp
.end
