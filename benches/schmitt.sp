schmitt trip points
vdd vdd 0 {vdd}
vin in 0 0
* fast at vss releases the range hold-off. nbias and ncasc at vdd hold the
* power-up timer at vss, which otherwise floats near mid-supply with no bias.
xdut vdd 0 in out 0 vdd vdd uluwa_schmitt
.csparam supply={vdd}
.control
set num_threads=1
let half=supply/2
dc vin 0 1.4 1m
meas dc vup when v(out)=half rise=1 > /dev/null
dc vin 1.4 0 -1m
meas dc vdn when v(out)=half fall=1 > /dev/null
let hyst_mv=(dc1.vup-dc2.vdn)*1000
echo "hyst_mv = $&hyst_mv"
.endc
.end
