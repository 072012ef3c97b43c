detector and averager with carrier steps through the coil
.include $ROOT/benches/fixtures/coil.sp
.param emf=5m fastlevel=0 calib=1 thrstart=0.05 start=5u halfbit=5u
.csparam supply={vdd}

* SUPPLY, BIAS AND RANGE
vdd vdd 0 {vdd}
inbias 0 nbias dc 50n
vfast fastsource 0 {fastlevel*vdd}
rfast fastsource fast 10k
xbias vdd 0 nbias fast fast_b ncasc pbias pcasc uluwa_bias

* CARRIER
* Chips 1 0 0 1 0 1 1 0 from start, 100 ns edges centred on the chip
* boundaries. The calibration runs hold the envelope at one instead.
vamp amp 0 dc {emf}
vcalib calib 0 dc {calib}
vpattern pattern 0 pwl(0 0 {start-50n} 0 {start+50n} 1
+ {start+halfbit-50n} 1 {start+halfbit+50n} 0
+ {start+3*halfbit-50n} 0 {start+3*halfbit+50n} 1
+ {start+4*halfbit-50n} 1 {start+4*halfbit+50n} 0
+ {start+5*halfbit-50n} 0 {start+5*halfbit+50n} 1
+ {start+7*halfbit-50n} 1 {start+7*halfbit+50n} 0)
benvelope envelope 0 v = v(calib) > 0.5 ? 1 : v(pattern)
bemf emf 0 v = v(amp) * v(envelope) * sin(2*pi*13.56e6*time)
xcoil emf rf_in coil_match

* DEVICE UNDER TEST
xdetector vdd 0 rf_in hold fast fast_b nbias ncasc pbias pcasc uluwa_detector
xaverager vdd 0 hold sig thr fast fast_b nbias ncasc pbias pcasc uluwa_averager

* PREAMP INPUT LOAD
xsigload sig 0 cap_cmim w=8.16u l=8.16u
xthrload thr 0 cap_cmim w=8.16u l=8.16u

* PROBES
iprobe 0 hold dc 0 ac 1
bdifference difference 0 v = v(sig) - v(thr)

* The averager's nodes start at the level the deck computes for each run.
.ic v(thr)={thrstart} v(xaverager.park)={thrstart}

.control
set num_threads=1
save hold thr sig rf_in difference

* QUIET LEVELS AND HOLD CAPACITANCE
* An AC current of 1 A into hold gives C = imag(1/v(hold)) / (2 pi f).
alterparam calib=0
foreach range 10k 100k
  if $range eq 10k
    alterparam fastlevel=0
  else
    alterparam fastlevel=1
  end
  reset
  op
  let lift = (v(thr) - v(hold)) * 1000
  if $range eq 10k
    set lift10k = "$&lift"
  else
    set lift100k = "$&lift"
  end
  echo "thr_hold_{$range}_mv = $&lift"
  ac lin 1 1meg 1meg
  let chold = imag(1/v(hold)) / (2*pi*1e6) * 1e12
  echo "chold_{$range}_pf = $&chold"
end

* CARRIER CALIBRATION AND CROSSINGS
* The EMF is scaled twice from a 4 us run with the carrier held on, since
* the detector loads the tank a little. The threshold then starts from the
* mean of hold over a Manchester-balanced stretch of a first pattern run.
foreach range 10k 100k
  if $range eq 10k
    alterparam fastlevel=0
    alterparam halfbit=50u
    set halfbit = 50e-6
    set chips = 2
    set lone = 0
    set last = 0
    set liftv = $lift10k
  else
    alterparam fastlevel=1
    alterparam halfbit=5u
    set halfbit = 5e-6
    set chips = 8
    set lone = 3
    set last = 6
    set liftv = $lift100k
  end
  foreach target 100 525
    let e = $target * 1e-3 / 20
    set emfv = "$&e"
    alterparam calib=1
    foreach pass 1 2 3
      alterparam emf = $emfv
      reset
      tran 1n 4u 0 1.5n
      meas tran peak max v(rf_in) from=3.5u to=4u > /dev/null
      meas tran holdon avg v(hold) from=3.5u to=4u > /dev/null
      let e = $emfv * $target * 1e-3 / peak
      set emfv = "$&e"
    end
    let peakmv = peak * 1000
    let holdmv = holdon * 1000
    let voff = 2 * peakmv - holdmv
    echo "vdet_{$target}mv_{$range}_mv = $&peakmv"
    echo "hold_{$target}mv_{$range}_mv = $&holdmv"
    if $range eq 10k
      echo "hold_{$target}mv_mv = $&holdmv"
    end
    if $target eq 100
      echo "voff_100mv_{$range}_mv = $&voff"
      if $range eq 10k
        echo "voff_100mv_mv = $&voff"
      end
    end
    let high = holdon * 0.8
    let low = holdon * 0.5
    set highv = "$&high"
    set lowv = "$&low"

    * first run for the threshold level
    let thrstart = holdon / 2 + $liftv * 1e-3
    set thrv = "$&thrstart"
    alterparam calib=0
    alterparam thrstart = $thrv
    reset
    let tstop = 5e-6 + $chips * $halfbit
    set tstopv = "$&tstop"
    if $range eq 10k
      tran 1n $tstopv 0 1.5n
      meas tran holdmean avg v(hold) from=5u to=$tstopv > /dev/null
      let thrstart = holdmean + $liftv * 1e-3
      set thrv = "$&thrstart"
    else
      * The 100 kb/s threshold is a fraction of the mean that the bench does
      * not know, so the start level is carried from each run's end into the
      * next. Each run is 1.2 time constants, so four runs settle it to 1%.
      foreach settle 1 2 3 4
        alterparam thrstart = $thrv
        reset
        tran 1n $tstopv 0 1.5n
        let thrend = v(thr)[length(v(thr)) - 1]
        set thrv = "$&thrend"
      end
    end

    * second run for the crossings
    alterparam thrstart = $thrv
    reset
    let ton = 5e-6 + $lone * $halfbit
    let toff = ton + $halfbit
    let tend = 5e-6 + ($last + 1) * $halfbit
    let tstop = tend + 5e-6
    set tonv = "$&ton"
    set toffv = "$&toff"
    set tendv = "$&tend"
    set tstopv = "$&tstop"
    tran 1n $tstopv 0 1.5n
    let trise = 1
    let tfall = 1
    meas tran trise when v(difference)=0 rise=1 from=$tonv > /dev/null
    meas tran tfall when v(difference)=0 fall=1 from=$toffv > /dev/null
    let rise = (trise - $tonv) * 1e6
    let fall = (tfall - $toffv) * 1e6
    echo "rise_{$target}mv_{$range}_us = $&rise"
    echo "fall_{$target}mv_{$range}_us = $&fall"
    let skew = rise - fall
    echo "skew_{$target}mv_{$range}_us = $&skew"
    if $target eq 525
      let thigh = 0
      let tlow = 0
      meas tran thigh when v(hold)=$highv fall=1 from=$tendv > /dev/null
      meas tran tlow when v(hold)=$lowv fall=1 from=$tendv > /dev/null
      let slope = ($highv - $lowv) / (tlow - thigh) * 1e-6
      echo "slope_{$range}_v_per_us = $&slope"
    end
  end
end
.endc
.end
