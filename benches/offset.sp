preamp input offset at three common modes and at the quiet level
* RANGES
* one bias, preamp and Schmitt load a range
vdd vdd 0 {vdd}
.csparam supply={vdd}
* iteration limits raised for the DC sweeps
.option itl1=1000 itl2=1000

iref_slow vdd nbias_slow 50n
vfast_slow fast_drive_slow 0 0
rfast_slow fast_drive_slow fast_slow 10k
xbias_slow vdd 0 nbias_slow fast_slow fast_b_slow ncasc_slow pbias_slow pcasc_slow uluwa_bias
xpreamp_slow vdd 0 inp inn out_slow fast_slow fast_b_slow nbias_slow ncasc_slow pbias_slow pcasc_slow uluwa_preamp
xschmitt_slow vdd 0 out_slow dout_slow uluwa_schmitt

iref_fast vdd nbias_fast 50n
vfast_fast fast_drive_fast 0 {vdd}
rfast_fast fast_drive_fast fast_fast 10k
xbias_fast vdd 0 nbias_fast fast_fast fast_b_fast ncasc_fast pbias_fast pcasc_fast uluwa_bias
xpreamp_fast vdd 0 inp inn out_fast fast_fast fast_b_fast nbias_fast ncasc_fast pbias_fast pcasc_fast uluwa_preamp
xschmitt_fast vdd 0 out_fast dout_fast uluwa_schmitt

* INPUTS
* The differential input vd is split evenly about the common mode. For the
* quiet level inn stays on the common mode and inp takes all of vd.
vcm cm 0 0.6
vdiff vd 0 0
eplus inp cm vd 0 0.5
eminus cm inn vd 0 0.5

.control
set num_threads=1
let half=supply/2
let high=supply-0.1

* The first rising crossing is interpolated here, since meas would print
* its own figures. Counting the points below half fails where the Schmitt
* flip leaves a false point after the crossing, as in one ss sample.
* An output that never crosses leaves an index out of range, and the run fails.
alter vcm dc=0.1
dc vdiff -25m 25m 0.2m
let y=v(out_slow)-half
let k=0
while y[k] < 0
  let k=k+1
end
let k=k-1
let vos_10k_low_mv=1000*(v(vd)[k]-y[k]*(v(vd)[k+1]-v(vd)[k])/(y[k+1]-y[k]))
echo "vos_10k_low_mv = $&vos_10k_low_mv"
let y=v(out_fast)-half
let k=0
while y[k] < 0
  let k=k+1
end
let k=k-1
let vos_100k_low_mv=1000*(v(vd)[k]-y[k]*(v(vd)[k+1]-v(vd)[k])/(y[k+1]-y[k]))
echo "vos_100k_low_mv = $&vos_100k_low_mv"

alter vcm dc=$&half
dc vdiff -25m 25m 0.2m
let y=v(out_slow)-half
let k=0
while y[k] < 0
  let k=k+1
end
let k=k-1
let vos_10k_mid_mv=1000*(v(vd)[k]-y[k]*(v(vd)[k+1]-v(vd)[k])/(y[k+1]-y[k]))
echo "vos_10k_mid_mv = $&vos_10k_mid_mv"
let y=v(out_fast)-half
let k=0
while y[k] < 0
  let k=k+1
end
let k=k-1
let vos_100k_mid_mv=1000*(v(vd)[k]-y[k]*(v(vd)[k+1]-v(vd)[k])/(y[k+1]-y[k]))
echo "vos_100k_mid_mv = $&vos_100k_mid_mv"

alter vcm dc=$&high
dc vdiff -25m 25m 0.2m
let y=v(out_slow)-half
let k=0
while y[k] < 0
  let k=k+1
end
let k=k-1
let vos_10k_high_mv=1000*(v(vd)[k]-y[k]*(v(vd)[k+1]-v(vd)[k])/(y[k+1]-y[k]))
echo "vos_10k_high_mv = $&vos_10k_high_mv"
let y=v(out_fast)-half
let k=0
while y[k] < 0
  let k=k+1
end
let k=k-1
let vos_100k_high_mv=1000*(v(vd)[k]-y[k]*(v(vd)[k+1]-v(vd)[k])/(y[k+1]-y[k]))
echo "vos_100k_high_mv = $&vos_100k_high_mv"

* QUIET LEVEL
alter vcm dc=10m
alter eplus gain=1
alter eminus gain=0
dc vdiff -15m 25m 0.2m
let y=v(out_slow)-half
let k=0
while y[k] < 0
  let k=k+1
end
let k=k-1
let vos_10k_quiet_mv=1000*(v(vd)[k]-y[k]*(v(vd)[k+1]-v(vd)[k])/(y[k+1]-y[k]))
echo "vos_10k_quiet_mv = $&vos_10k_quiet_mv"
let y=v(out_fast)-half
let k=0
while y[k] < 0
  let k=k+1
end
let k=k-1
let vos_100k_quiet_mv=1000*(v(vd)[k]-y[k]*(v(vd)[k+1]-v(vd)[k])/(y[k+1]-y[k]))
echo "vos_100k_quiet_mv = $&vos_100k_quiet_mv"
.endc
.end
