quiet whole chain with no carrier in both ranges, short enough for mismatch samples
.param fastlevel=0
.include $ROOT/ip/uluwa.sp
.include $ROOT/benches/fixtures/coil.sp

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
vreference reference 0 {vdd}
iiref reference iref dc 50n
vloadsupply loadsupply 0 {vdd}
vfast fast_drive 0 {fastlevel*vdd}
rfast fast_drive fast 10k

* QUIET COIL
xcoil 0 rf_in coil_match

xdut vdd 0 rf_in iref fast dout uluwa
xload load dout loadsupply 0 sg13g2_inv_1

.control
set num_threads=1
save v(dout) v(xdut.hold) v(xdut.thr)

* Each range runs 100 us from its quiet operating point, and 20 us to 100 us
* is read, so a false operating point that drifts away shows in dout. Steps
* of up to 1 us are enough with no carrier, and they keep 30 samples near
* 5 CPU minutes with the extracted core.
foreach level 0 1
  alterparam fastlevel = $level
  reset
  tran 1u 100u 0 1u
  meas tran lift find v(xdut.thr) at=100u > /dev/null
  meas tran rest find v(xdut.hold) at=100u > /dev/null
  meas tran dout_high max v(dout) from=20u to=100u > /dev/null
  let thr_hold_mv = (lift - rest) * 1000
  let dout_mv = dout_high * 1000
  if $level = 0
    echo "thr_hold_10k_mv = $&thr_hold_mv"
    echo "dout_10k_mv = $&dout_mv"
  else
    echo "thr_hold_100k_mv = $&thr_hold_mv"
    echo "dout_100k_mv = $&dout_mv"
  end
end
.endc
.end
