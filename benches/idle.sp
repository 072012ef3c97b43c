idle whole chain with no carrier, supply current, threshold lift, range toggles and power-up in both ranges
.param fastlevel=0 fastafter=1 supplystart=1 ramp=10u toggle=200u
.include $ROOT/ip/uluwa.sp
.include $ROOT/benches/fixtures/coil.sp

* SUPPLIES AND PINS
* The reference and the dout load have their own supplies, so i(vdd) is the
* macro's alone. All three ramp together at power-up and are flat otherwise.
vdd vdd 0 pwl(0 {supplystart*vdd} {ramp} {vdd})
vreference reference 0 pwl(0 {supplystart*vdd} {ramp} {vdd})
iiref reference iref dc 50n
vloadsupply loadsupply 0 pwl(0 {supplystart*vdd} {ramp} {vdd})
vfast fast_drive 0 pwl(0 {fastlevel*supplystart*vdd} {ramp} {fastlevel*vdd} {toggle} {fastlevel*vdd} {toggle+100n} {fastafter*vdd})
rfast fast_drive fast 10k

* QUIET COIL
xcoil 0 rf_in coil_match

xdut vdd 0 rf_in iref fast dout uluwa
xload load dout loadsupply 0 sg13g2_inv_1

.control
set num_threads=1
save i(vdd) v(dout) v(xdut.hold) v(xdut.thr) v(iref) v(xdut.ncasc) v(xdut.pbias) v(xdut.pcasc)

* QUIET AND RANGE TOGGLE
* Each range starts from its quiet operating point, is measured for 100 us,
* and then fast flips at 200 us. Bias lines settle to their level at 400 us.
* Steps of up to 1 us are enough with no carrier, and they cut the run
* fourfold. Settling times are read to that step.
foreach level 0 1
  alterparam fastlevel = $level
  if $level = 0
    alterparam fastafter = 1
  else
    alterparam fastafter = 0
  end
  alterparam supplystart = 1
  reset
  tran 1u 400u 0 1u
  meas tran idd avg i(vdd) from=100u to=200u > /dev/null
  meas tran lift find v(xdut.thr) at=200u > /dev/null
  meas tran rest find v(xdut.hold) at=200u > /dev/null
  meas tran dout_high max v(dout) from=100u to=200u > /dev/null
  meas tran dout_toggled max v(dout) from=200u to=400u > /dev/null
  let idd_ua = -idd * 1e6
  let thr_hold_mv = (lift - rest) * 1000
  let dout_mv = dout_high * 1000
  let dout_toggled_mv = dout_toggled * 1000
  let after = time gt 200u
  let last = length(time) - 1
  let nbias_dev = abs(v(iref) - v(iref)[last])
  let ncasc_dev = abs(v(xdut.ncasc) - v(xdut.ncasc)[last])
  let pbias_dev = abs(v(xdut.pbias) - v(xdut.pbias)[last])
  let pcasc_dev = abs(v(xdut.pcasc) - v(xdut.pcasc)[last])
  let nbias_settle_us = 1e6 * vecmax((nbias_dev gt 5m) * after * (time - 200u))
  let ncasc_settle_us = 1e6 * vecmax((ncasc_dev gt 5m) * after * (time - 200u))
  let pbias_settle_us = 1e6 * vecmax((pbias_dev gt 5m) * after * (time - 200u))
  let pcasc_settle_us = 1e6 * vecmax((pcasc_dev gt 5m) * after * (time - 200u))
  if $level = 0
    echo "idd_10k_ua = $&idd_ua"
    echo "thr_hold_10k_mv = $&thr_hold_mv"
    echo "dout_quiet_10k_mv = $&dout_mv"
    echo "dout_fast_raised_mv = $&dout_toggled_mv"
    echo "nbias_settle_raised_us = $&nbias_settle_us"
    echo "ncasc_settle_raised_us = $&ncasc_settle_us"
    echo "pbias_settle_raised_us = $&pbias_settle_us"
    echo "pcasc_settle_raised_us = $&pcasc_settle_us"
  else
    echo "idd_100k_ua = $&idd_ua"
    echo "thr_hold_100k_mv = $&thr_hold_mv"
    echo "dout_quiet_100k_mv = $&dout_mv"
    echo "dout_fast_cleared_mv = $&dout_toggled_mv"
    echo "nbias_settle_cleared_us = $&nbias_settle_us"
    echo "ncasc_settle_cleared_us = $&ncasc_settle_us"
    echo "pbias_settle_cleared_us = $&pbias_settle_us"
    echo "pcasc_settle_cleared_us = $&pcasc_settle_us"
  end
end

* POWER-UP
* Every node starts at 0 V, the averager capacitors included, and the
* supplies ramp in 10 us with fast already at its level. The row reads dout
* once the supply is up. During the ramp dout is printed alone, because
* below about 0.4 V of supply no gate has a defined output and dout follows
* the supply part of the way.
foreach level 0 1
  alterparam fastlevel = $level
  alterparam fastafter = $level
  alterparam supplystart = 0
  reset
  tran 1u 400u 0 1u uic
  meas tran dout_ramp max v(dout) from=0 to=10u > /dev/null
  meas tran dout_start max v(dout) from=10u to=400u > /dev/null
  let dout_ramp_mv = dout_ramp * 1000
  let dout_start_mv = dout_start * 1000
  if $level = 0
    echo "dout_ramp_10k_mv = $&dout_ramp_mv"
    echo "dout_power_up_10k_mv = $&dout_start_mv"
  else
    echo "dout_ramp_100k_mv = $&dout_ramp_mv"
    echo "dout_power_up_100k_mv = $&dout_start_mv"
  end
end
.endc
.end
