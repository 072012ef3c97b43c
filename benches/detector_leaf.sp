detector leaf hold level at a 100 mV carrier, 10 kb/s range
* After 10 us, hold is within 0.1 mV of its level at 16 us at all three
* corners, extracted.
.param carrier=13.56meg period={1/carrier} settle=10u
.include $ROOT/ip/uluwa_bias.sp
vdd vdd 0 {vdd}

* BIAS AND DETECTOR
iref vdd nbias 50n
vfast fast 0 0
xbias vdd 0 nbias fast fast_b ncasc pbias pcasc uluwa_bias
xdut vdd 0 rf_in hold fast fast_b nbias ncasc pbias pcasc uluwa_detector

* CARRIER
* An ideal source stands in for the tank, so the carrier is at full
* amplitude from the first cycle.
vcarrier rf_in 0 dc 0 sin(0 0.1 {carrier})

* HOLD LOAD
* preamp sig input behind the carrier filter and the averager's resistor ends
chold hold 0 0.75p

.csparam span={settle}
.csparam cycle={period}

.control
set num_threads=1
save hold
let stop = span
* step limit of a twentieth of a period, mean over the last ten periods
let step = cycle / 20
let window = stop - 10 * cycle
tran $&step $&stop 0 $&step
meas tran level avg v(hold) from=$&window to=$&stop > /dev/null
let hold_mv = level * 1000
echo "hold_mv = $&hold_mv"
.endc
.end
