bias leaf unit currents
vdd vdd 0 {vdd}
iref vdd nbias 50n
vfast fast 0 0
xdut vdd 0 nbias fast fast_b ncasc pbias pcasc uluwa_bias
.csparam supply={vdd}
.option itl1=1000 itl2=1000

* UNIT COPIES
* Each copy draws one unit from its line into a source at mid-supply
xsink sink_mid nbias 0 0 sg13_lv_nmos w=0.15u l=80u
xsink_casc sink_out ncasc sink_mid 0 sg13_lv_nmos w=0.15u l=10u
vsink sink_out 0 {vdd/2}
xsource source_mid pbias vdd vdd sg13_lv_pmos w=0.5u l=5u
xsource_casc source_out pcasc source_mid vdd sg13_lv_pmos w=1u l=1.25u
vsource source_out 0 {vdd/2}

.control
set num_threads=1
* fast at vss, then at vdd
op
let unit_n_10k_na=-i(vsink)*1e9
let unit_p_10k_na=i(vsource)*1e9
echo "unit_n_10k_na = $&unit_n_10k_na"
echo "unit_p_10k_na = $&unit_p_10k_na"
alter vfast dc=$&supply
op
let unit_n_100k_na=-i(vsink)*1e9
let unit_p_100k_na=i(vsource)*1e9
echo "unit_n_100k_na = $&unit_n_100k_na"
echo "unit_p_100k_na = $&unit_p_100k_na"
.endc
.end
