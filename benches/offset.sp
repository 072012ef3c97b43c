preamp input offset at three common modes and at the quiet level
.param fastlevel=0
vdd vdd 0 {vdd}
.csparam supply={vdd}
* iteration limits raised for the DC sweeps
.option itl1=1000 itl2=1000

* BIAS AND PREAMP
* One copy serves both ranges, so a mismatch sample is the same die in both.
* No Schmitt on out. Its gates draw no DC current, and its regenerative flip
* in the sweep stopped four of 30 samples at ff with "timestep too small".
iref vdd nbias 50n
vfast fast_drive 0 {fastlevel*vdd}
rfast fast_drive fast 10k
xbias vdd 0 nbias fast fast_b ncasc pbias pcasc uluwa_bias
xpreamp vdd 0 inp inn out fast fast_b nbias ncasc pbias pcasc uluwa_preamp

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
    * its own figures. The search stops at the sweep's last point, because
    * ngspice clamps an index out of range with a warning and would loop for
    * ever. A sweep that ends early or never crosses fails the run. A second,
    * finer sweep would cost more than it saves, since the operating point at
    * the start of each sweep dominates.
    let y = v(out) - half
    let points = length(y)
    let k = 0
    let found = 0
    while k < points
      if y[k] >= 0
        let found = 1
        break
      end
      let k = k + 1
    end
    if found < 1 | k < 1
      echo "ERROR: out does not cross VDD/2 in the sweep, $case common mode, $rate"
      quit 1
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
