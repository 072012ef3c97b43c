idle whole chain with no carrier, supply current and threshold lift in both ranges
.param fastlevel=0
.include $ROOT/ip/uluwa.sp
.include $ROOT/benches/fixtures/coil.sp

* SUPPLIES AND PINS
* The reference and the dout load have their own supplies, so i(vdd) is the macro's alone.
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
save i(vdd) v(dout) v(xdut.hold) v(xdut.thr)
foreach level 0 1
  alterparam fastlevel = $level
  reset
  tran 100n 200u 0 100n
  meas tran idd avg i(vdd) from=100u to=200u
  meas tran lift find v(xdut.thr) at=200u
  meas tran rest find v(xdut.hold) at=200u
  meas tran dout_high max v(dout) from=100u to=200u
  let idd_ua = -idd * 1e6
  let thr_hold_mv = (lift - rest) * 1000
  let dout_mv = dout_high * 1000
  if $level = 0
    echo "idd_10k_ua = $&idd_ua"
    echo "thr_hold_10k_mv = $&thr_hold_mv"
    echo "dout_quiet_10k_mv = $&dout_mv"
  else
    echo "idd_100k_ua = $&idd_ua"
    echo "thr_hold_100k_mv = $&thr_hold_mv"
    echo "dout_quiet_100k_mv = $&dout_mv"
  end
end
.endc
.end
