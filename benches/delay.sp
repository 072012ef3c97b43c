preamp and Schmitt decision delay against the input common mode, both ranges
.param fastlevel=0 common=0.6 overdrive=20m rise_at=2u fall_at=22u
vdd vdd 0 {vdd}
.csparam supply={vdd}

* BIAS, PREAMP AND SCHMITT
* wired as in ip/uluwa.sp, fast through 10 kOhm as at the pin
iref vdd nbias 50n
vfast fast_drive 0 {fastlevel*vdd}
rfast fast_drive fast 10k
xbias vdd 0 nbias fast fast_b ncasc pbias pcasc uluwa_bias
xpreamp vdd 0 inp inn out fast fast_b nbias ncasc pbias pcasc uluwa_preamp
xschmitt vdd 0 out dout fast nbias ncasc uluwa_schmitt

* DOUT LOAD
* one kit inverter on its own supply, as in the chain
vloadsupply loadsupply 0 {vdd}
xload load dout loadsupply 0 sg13g2_inv_1

* INPUTS
* The overdrive is 20 mV either side of the common mode. That is about half
* the settled distance between sig and thr in a 100 mV peak run (hold 76 mV
* against thr 36 mV, rx100k_100mv at tt), and above the 15 mV offset bound.
* inp steps through the carrier filter resistor with 100 ns edges.
vdrive drive 0 pwl(0 {common-overdrive} {rise_at-50n} {common-overdrive}
+ {rise_at+50n} {common+overdrive} {fall_at-50n} {common+overdrive}
+ {fall_at+50n} {common-overdrive})
xfilter drive inp 0 rhigh w=0.5u l=16u

* inn sits on a thr-like node, one 1 MOhm segment of the main string into
* the averager's 0.76 pF, so kickback from the pairs moves it as it moves thr.
vcommon reference 0 {common}
xsegment reference inn 0 rhigh w=0.5u l=84u b=3
xthrcap inn 0 cap_cmim w=22.5u l=22.5u

* The kit's rhigh model warns that its body voltage passes vmax at the top
* common modes. Neither resistor carries DC current, so only the input time
* constants could be off.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dout)
let half = supply/2
let high = supply - 0.1

* SWEEP
* Eleven common modes from 0.1 V to VDD - 0.1 V. Points 0, 5 and 10 are the
* named low, mid and high cases.
let points = 11
let common_list = 0.1 + (high - 0.1) * vector(points) / (points - 1)

* RANGES
* Out takes about 15 us at 10 kb/s and 3 us at 100 kb/s after a decision to
* settle at its clamp level (tt), so the edges lie 25 us and 4 us apart. A
* fall from an unsettled out came early, 0.94 us instead of 1.00 us with
* edges 2 us apart at 100 kb/s. Halving either largest step moved no delay
* by more than 5 ns.
set level = 0
foreach rate 10k 100k
  if $level = 0
    let window = 25u
    let max_step = 20n
  else
    let window = 4u
    let max_step = 4n
  end
  let rise_time = window / 20
  let fall_time = rise_time + window
  let stop_time = fall_time + window / 2
  set rise_value = "$&rise_time"
  set fall_value = "$&fall_time"
  set stop_value = "$&stop_time"
  set step_value = "$&max_step"
  let rise_list = vector(points) * 0
  let fall_list = vector(points) * 0

  let index = 0
  while index < points
    let common_now = common_list[index]
    set common_value = "$&common_now"
    alterparam fastlevel = $level
    alterparam common = $common_value
    alterparam rise_at = $rise_value
    alterparam fall_at = $fall_value
    reset
    tran 1n $stop_value 0 $step_value

    * A failed meas keeps its old value, so each crossing starts from -1 and
    * a missing one stops the run below, as does a transient that gave up.
    let end_time = time[length(time) - 1]
    let start_level = v(dout)[0]
    let rise_cross = -1
    let fall_cross = -1
    meas tran rise_cross when v(dout)=half rise=1 from=$rise_value to=$fall_value > /dev/null
    meas tran fall_cross when v(dout)=half fall=1 from=$fall_value > /dev/null
    if end_time < stop_time * 0.999
      echo "ERROR: transient stopped at $&end_time s, common mode $common_value, $rate"
      quit 1
    end
    if start_level > half
      echo "ERROR: dout starts high at common mode $common_value, $rate"
      quit 1
    end
    if rise_cross < 0
      echo "ERROR: dout does not rise at common mode $common_value, $rate"
      quit 1
    end
    if fall_cross < 0
      echo "ERROR: dout does not fall at common mode $common_value, $rate"
      quit 1
    end
    let rise_list[index] = (rise_cross - rise_time) * 1e6
    let fall_list[index] = (fall_cross - fall_time) * 1e6
    let index = index + 1
  end

  * FIGURES
  * A delay runs from the midpoint of the drive edge to dout crossing VDD/2.
  * The spread is taken across common mode for each edge, and the larger of
  * the two counts. The fixed difference between rise and fall is printed on
  * its own, since it moves no edge as the field strength changes.
  let rise_spread = vecmax(rise_list) - vecmin(rise_list)
  let fall_spread = vecmax(fall_list) - vecmin(fall_list)
  let spread = rise_spread
  if fall_spread > rise_spread
    let spread = fall_spread
  end
  let skew = mean(rise_list) - mean(fall_list)
  let low_rise = rise_list[0]
  let mid_rise = rise_list[5]
  let high_rise = rise_list[10]
  let low_fall = fall_list[0]
  let mid_fall = fall_list[5]
  let high_fall = fall_list[10]
  let named = vector(6)
  let named[0] = low_rise
  let named[1] = mid_rise
  let named[2] = high_rise
  let named[3] = low_fall
  let named[4] = mid_fall
  let named[5] = high_fall
  let delay_mean = mean(named)
  echo "delay_{$rate}_rise_low_us = $&low_rise"
  echo "delay_{$rate}_rise_mid_us = $&mid_rise"
  echo "delay_{$rate}_rise_high_us = $&high_rise"
  echo "delay_{$rate}_fall_low_us = $&low_fall"
  echo "delay_{$rate}_fall_mid_us = $&mid_fall"
  echo "delay_{$rate}_fall_high_us = $&high_fall"
  echo "delay_{$rate}_us = $&delay_mean"
  echo "delay_spread_{$rate}_us = $&spread"
  echo "delay_skew_{$rate}_us = $&skew"

  * PLOT DATA
  * common mode in V, rise and fall delay in us, one line a point
  setplot new
  let common_mode = common_list
  let rise_delay = rise_list
  let fall_delay = fall_list
  setscale common_mode
  wrdata delay_{$rate}.txt rise_delay fall_delay

  * Vectors made outside const vanish at the next analysis.
  setplot const
  set level = 1
end
.endc
.end
