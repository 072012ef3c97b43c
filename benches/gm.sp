preamp input-stage gm over the common mode
* RANGES
* one bias and preamp a range, outputs held at mid-supply
vdd vdd 0 {vdd}
* Iteration limits raised. At the default, two points of the ss sweep
* settled on a false solution after gmin stepping failed.
.option itl1=1000 itl2=1000
.csparam supply={vdd}

iref_slow vdd nbias_slow 50n
vfast_slow fast_drive_slow 0 0
rfast_slow fast_drive_slow fast_slow 10k
xbias_slow vdd 0 nbias_slow fast_slow fast_b_slow ncasc_slow pbias_slow pcasc_slow uluwa_bias
xpreamp_slow vdd 0 inp inn out_slow fast_slow fast_b_slow nbias_slow ncasc_slow pbias_slow pcasc_slow uluwa_preamp
vout_slow out_slow 0 {vdd/2}

iref_fast vdd nbias_fast 50n
vfast_fast fast_drive_fast 0 {vdd}
rfast_fast fast_drive_fast fast_fast 10k
xbias_fast vdd 0 nbias_fast fast_fast fast_b_fast ncasc_fast pbias_fast pcasc_fast uluwa_bias
xpreamp_fast vdd 0 inp inn out_fast fast_fast fast_b_fast nbias_fast ncasc_fast pbias_fast pcasc_fast uluwa_preamp
vout_fast out_fast 0 {vdd/2}

* INPUTS
* inp and inn sit half the step either side of the common mode
vcm cm 0 0.6
vstep_p inp cm 0.5m
vstep_n cm inn 0.5m

.control
set num_threads=1
let stop=supply-0.1
let half=supply/2
dc vcm 0.1 $&stop 0.01
alter vstep_p dc=-0.5m
alter vstep_n dc=-0.5m
dc vcm 0.1 $&stop 0.01

* gm from the output current change over the 2 mV differential swing
* A missing mid-supply point leaves index -1, and the run fails.
let gm_slow=(dc1.vout_slow#branch-dc2.vout_slow#branch)/2m
let gm_fast=(dc1.vout_fast#branch-dc2.vout_fast#branch)/2m
let common=dc1.v(cm)
let index=0
let mid_index=-1
while index < length(common)
  if abs(common[index]-half) < 1m
    let mid_index=index
  end
  let index=index+1
end
let gm_mid_10k_ns=gm_slow[mid_index]*1e9
let gm_mid_100k_ns=gm_fast[mid_index]*1e9
let gm_dev_10k_pct=vecmax(abs(gm_slow/gm_slow[mid_index]-1))*100
let gm_dev_100k_pct=vecmax(abs(gm_fast/gm_fast[mid_index]-1))*100
echo "gm_dev_10k_pct = $&gm_dev_10k_pct"
echo "gm_dev_100k_pct = $&gm_dev_100k_pct"
echo "gm_mid_10k_ns = $&gm_mid_10k_ns"
echo "gm_mid_100k_ns = $&gm_mid_100k_ns"
.endc
.end
