preamp input-stage gm over the common mode
.param fastlevel=0
.include $ROOT/ip/uluwa_bias.sp

* BIAS AND PREAMP
* output held at mid-supply, one range a pass
vdd vdd 0 {vdd}
* Iteration limits raised. At the default, two points of the ss sweep
* settled on a false solution after gmin stepping failed.
.option itl1=1000 itl2=1000
.csparam supply={vdd}

iref vdd nbias 50n
vfast fast_drive 0 {fastlevel*vdd}
rfast fast_drive fast 10k
xbias vdd 0 nbias fast fast_b ncasc pbias pcasc uluwa_bias
xpreamp vdd 0 inp inn out fast fast_b nbias ncasc pbias pcasc uluwa_preamp
vout out 0 {vdd/2}

* INPUTS
* inp and inn sit half the step either side of the common mode
vcm cm 0 0.6
vstep_p inp cm 0.5m
vstep_n cm inn 0.5m

.control
set num_threads=1
let stop=supply-0.1
let half=supply/2

* The sweeps of the two passes land in plots dc1 to dc4.
foreach level 0 1
  alterparam fastlevel = $level
  reset
  alter vstep_p dc=0.5m
  alter vstep_n dc=0.5m
  dc vcm 0.1 $&stop 0.01
  alter vstep_p dc=-0.5m
  alter vstep_n dc=-0.5m
  dc vcm 0.1 $&stop 0.01
end

* gm from the output current change over the 2 mV differential swing
* A missing mid-supply point leaves index -1, and the run fails.
let gm_slow=(dc1.vout#branch-dc2.vout#branch)/2m
let gm_fast=(dc3.vout#branch-dc4.vout#branch)/2m
let common=dc1.v(cm)
wrdata gm_vs_cm.txt common gm_slow gm_fast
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
