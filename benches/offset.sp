preamp input offset at three common modes and at the quiet level
.param fastlevel=0
vdd vdd 0 {vdd}
.csparam supply={vdd}
* iteration limits raised for the DC sweeps
.option itl1=1000 itl2=1000

* BIAS, PREAMP AND SCHMITT LOAD
* One copy serves both ranges, so a mismatch sample is the same die in both.
iref vdd nbias 50n
vfast fast_drive 0 {fastlevel*vdd}
rfast fast_drive fast 10k
xbias vdd 0 nbias fast fast_b ncasc pbias pcasc uluwa_bias
xpreamp vdd 0 inp inn out fast fast_b nbias ncasc pbias pcasc uluwa_preamp
xschmitt vdd 0 out dout fast nbias ncasc uluwa_schmitt

* INPUTS
* The differential input vd is split evenly about the common mode. For the
* quiet level inn stays on the common mode and inp takes all of vd.
vcm cm 0 0.6
vdiff vd 0 0
eplus inp cm vd 0 0.5
eminus cm inn vd 0 0.5

.control
set num_threads=1
let half = supply/2
let high = supply - 0.1

* CASES
* common mode, share of vd on each input and sweep start, one entry a case
let case_cm = vector(4)
let case_cm[0] = 0.1
let case_cm[1] = half
let case_cm[2] = high
let case_cm[3] = 10m
compose case_plus values 0.5 0.5 0.5 1
compose case_minus values 0.5 0.5 0.5 0
let case_start = vector(4)*0 - 25m
let case_start[3] = -15m

* A range change goes through alterparam and reset, which also clears every
* alter, so each case sets its own sources.
set level = 0
foreach rate 10k 100k
  alterparam fastlevel = $level
  reset
  let index = 0
  foreach case low mid high quiet
    let cm = case_cm[index]
    let plus = case_plus[index]
    let minus = case_minus[index]
    let start = case_start[index]
    alter vcm dc=$&cm
    alter eplus gain=$&plus
    alter eminus gain=$&minus
    dc vdiff $&start 25m 0.2m

    * The first rising crossing is interpolated here, since meas would print
    * its own figures. Counting the points below half fails where the
    * Schmitt flip leaves a false point after the crossing, as in one ss
    * sample. An output that never crosses leaves an index out of range, and
    * the run fails. A second, finer sweep would cost more than it saves,
    * since the operating point at the start of each sweep dominates.
    let y = v(out) - half
    let k = 0
    while y[k] < 0
      let k = k + 1
    end
    let k = k - 1
    let vos_mv = 1000*(v(vd)[k] - y[k]*(v(vd)[k+1] - v(vd)[k])/(y[k+1] - y[k]))
    echo "vos_{$rate}_{$case}_mv = $&vos_mv"
    let index = index + 1
  end
  set level = 1
end
.endc
.end
