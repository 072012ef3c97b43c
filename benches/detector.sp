detector and averager in the whole chain, carrier steps through the coil
.param vtarget=0.1 fastlevel=0 duty=0.5 toggle_one=1 toggle_two=2 halfbit=50u start=50u probeac=0
.include $ROOT/ip/uluwa.sp
.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/receiver.sp

* ENVELOPE
* Chips 1 0 0 1 0 1 1 0 from start, 100 ns edges centred on the chip boundaries
venvelope envelope 0 pwl(0 0 {start-50n} 0 {start+50n} 1
+ {start+halfbit-50n} 1 {start+halfbit+50n} 0
+ {start+3*halfbit-50n} 0 {start+3*halfbit+50n} 1
+ {start+4*halfbit-50n} 1 {start+4*halfbit+50n} 0
+ {start+5*halfbit-50n} 0 {start+5*halfbit+50n} 1
+ {start+7*halfbit-50n} 1 {start+7*halfbit+50n} 0)

* PROBES
iprobe 0 xdut.hold dc 0 ac {probeac}
bdifference difference 0 v = v(xdut.sig) - v(xdut.thr)

.control
set num_threads=1
save xdut.hold xdut.thr xdut.park xdut.sig rf_in difference

* QUIET LEVELS, HOLD CAPACITANCE AND AVERAGER
* An AC current of 1 A into hold gives C = imag(1/v(hold)) / (2 pi f). With
* hold forced at 0.2 V and 1 V of AC, the averager's transfer to thr is
* d / (1 + j w tau) at low frequency, which gives the divide ratio d and the
* time constant tau in bits.
foreach range 10k 100k
  if $range eq 10k
    alterparam fastlevel=0
    set rate = 10e3
  else
    alterparam fastlevel=1
    set rate = 100e3
  end
  alterparam rforce = 1e15
  alterparam forceon = 0
  alterparam forceac = 0
  alterparam probeac = 1
  reset
  op
  let lift = (v(xdut.thr) - v(xdut.hold)) * 1000
  echo "thr_hold_{$range}_mv = $&lift"
  ac lin 1 1meg 1meg
  let chold = imag(1/v(xdut.hold)) / (2*pi*1e6) * 1e12
  echo "chold_{$range}_pf = $&chold"

  alterparam probeac = 0
  alterparam rforce = 1
  alterparam vforce = 0.2
  alterparam forceac = 1
  reset
  let frequency = $rate / 500
  set frequency_value = "$&frequency"
  ac lin 1 $frequency_value $frequency_value
  let divide = real(v(xdut.thr))
  let tau_bits = -imag(v(xdut.thr)) / real(v(xdut.thr)) / (2*pi*frequency) * $rate
  echo "divide_{$range} = $&divide"
  echo "tau_{$range}_bits = $&tau_bits"
  alterparam forceac = 0
  alterparam rforce = 1e15
end

* CARRIER CALIBRATION AND CROSSINGS
* The shared calibration scales the EMF from runs with the carrier held on,
* and finds the averager's settled levels for Manchester data. Each crossing
* run starts like a chain run, with one quiet chip and the averager at the
* crest that it reaches at the end of a high chip.
foreach range 10k 100k
  if $range eq 10k
    alterparam fastlevel=0
    alterparam halfbit=50u
    set half_value = 50e-6
    set lone = 0
    set last = 0
  else
    alterparam fastlevel=1
    alterparam halfbit=5u
    set half_value = 5e-6
    set lone = 3
    set last = 6
  end
  set share_value = 0.5
  foreach target 100 525
    let goal_value = $target * 1e-3
    set goal = "$&goal_value"
    source $ROOT/benches/fixtures/calibrate.sp

    let peakmv = $peak_value * 1000
    let holdmv = $hold_on_value * 1000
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

    * steady carrier: thr settles where hold is forced to its carrier level
    alterparam vforce = $hold_on_value
    alterparam rforce = 1
    reset
    op
    let margin = (v(xdut.hold) - v(xdut.thr)) * 1000
    echo "steady_margin_{$target}mv_{$range}_mv = $&margin"

    let high = $hold_on_value * 0.8
    let low = $hold_on_value * 0.5
    set highv = "$&high"
    set lowv = "$&low"

    * crossing run
    alterparam emf = $emf_now
    alterparam steady = 0
    alterparam pattern = 1
    alterparam thr0 = $thr_crest
    alterparam park0 = $park_crest
    let release = $mean_value + 0.5 * ($hold_on_value - $mean_value)
    set release_value = $&release
    alterparam vforce = $release_value
    alterparam rforce = 1e15
    alterparam forceon = 1
    alterparam start = $half_value
    reset
    let ton = ($lone + 1) * $half_value
    let toff = ton + $half_value
    let tend = ($last + 2) * $half_value
    let tstop = tend + 5e-6
    set tonv = "$&ton"
    set toffv = "$&toff"
    set tendv = "$&tend"
    set tstopv = "$&tstop"
    tran 1n $tstopv 0 $step_value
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
      meas tran thigh when v(xdut.hold)=$highv fall=1 from=$tendv > /dev/null
      meas tran tlow when v(xdut.hold)=$lowv fall=1 from=$tendv > /dev/null
      let slope = ($highv - $lowv) / (tlow - thigh) * 1e-6
      echo "slope_{$range}_v_per_us = $&slope"
    end
  end
end
.endc
.end
