.param amp=0 sign=1 prepulse=0.8

vdd vdd 0 {vdd}
vss vss 0 0

* pad and its front end
xterm pad bias vdd vss rx_termination
xrx pad output vdd vss pulse_receiver
xpad pad vss cparasitic c=200f
xload output vss cparasitic c=20f

* line source
* The source returns to bias rather than ground, so the pulse charge does not step the bias node
* and every run sees the same baseline.
vline drive bias pwl(0 0 0.5n 0 0.54n {-sign*prepulse} 0.65n {-sign*prepulse} 0.69n 0
+ 2.0n 0 2.04n {sign*amp} {2.0n+width} {sign*amp} {2.04n+width} 0)
rline drive pad 50

.control
set noaskquit
setplot const
let limit_mv = 300
let finish = 3.2e-9
let ui = 500e-12
let set_mv = -1
let reset_mv = -1
let failed = 0

* pad gain of the source, from one large pulse
alterparam sign = 1
alterparam amp = 0.6
reset
tran 2p 3.2n 0 5p
let before = (time ge 1.9e-9) * (time le 1.95e-9)
let window = (time ge 1.95e-9) * (time le 2.6e-9)
let pad_diff = v(pad) - v(bias)
let pad_gain = (vecmax(window * pad_diff) - mean(before * pad_diff) / mean(before)) / 0.6
set gain_value = "$&pad_gain"
destroy all
setplot const
let gain = $gain_value
if gain < 0.3
  echo "receiver bench: pad gain too low, the source does not reach the pad"
  let failed = 1
end
if gain > 0.7
  echo "receiver bench: pad gain too high, the pad is not terminated"
  let failed = 1
end

foreach polarity 1 -1
  alterparam sign = $polarity
  let low_mv = 0
  let high_mv = limit_mv
  let result_mv = -1
  let attempt = 0
  let done = failed

  while done = 0
    * 0 mV first, then the top of the range, then bisection
    let target_mv = (low_mv + high_mv) / 2
    if attempt = 0
      let target_mv = 0
    end
    if attempt = 1
      let target_mv = limit_mv
    end
    let source_v = target_mv / 1000 / gain
    let aim = 0
    let aimed = 0
    while aimed = 0
      alterparam amp = $&source_v
      reset
      tran 2p 3.2n 0 5p

      * pad amplitude, peak time and latch state
      * Results go through shell variables because each tran opens a new plot that hides the loop state.
      let pad_diff = $polarity * (v(pad) - v(bias))
      let before = (time ge 1.9e-9) * (time le 1.95e-9)
      let window = (time ge 1.95e-9) * (time le 2.6e-9)
      let baseline = 1000 * mean(before * pad_diff) / mean(before)
      let pad_mv = 1000 * pad_diff - baseline
      let peak = vecmax(window * pad_mv)
      * The pulse has a flat top, so the peak time is the first point within 2 % of the peak.
      let at_peak = window * (pad_mv ge 0.98 * peak)
      let peak_time = vecmin(at_peak * time + (1 - at_peak) * 1)
      let side = $polarity * (v(output) / v(vdd)[0] - 0.5)
      let side_before = mean(before * side) / mean(before)
      let bound = (time ge 1.95e-9) * (time le peak_time + ui)
      let side_bound = vecmax(bound * side - (1 - bound))
      let last = length(time) - 1
      let side_end = side[last]
      let time_end = time[last]
      set peak_value = "$&peak"
      set before_value = "$&side_before"
      set bound_value = "$&side_bound"
      set end_value = "$&side_end"
      set time_value = "$&time_end"
      destroy all
      setplot const
      let peak_mv = $peak_value
      let state_before = $before_value
      let state_bound = $bound_value
      let state_end = $end_value
      let final_time = $time_value

      * The input stage's Miller current loads the pad while first swings, so a small pulse
      * reaches the pad a few percent below the gain of the large calibration pulse. The source
      * is scaled by the shortfall and the run repeated, at most three times.
      let aimed = 1
      if abs(peak_mv - target_mv) > 0.02 * target_mv + 0.2
        if target_mv > 0
          if peak_mv > 0
            if aim < 3
              let source_v = source_v * target_mv / peak_mv
              let aimed = 0
            end
          end
        end
      end
      let aim = aim + 1
    end
    if final_time < finish * 0.999
      echo "receiver bench: transient stopped short of its end time"
      let failed = 1
      let done = 1
    end
    if abs(peak_mv - target_mv) > 0.02 * target_mv + 0.2
      echo "receiver bench: pad amplitude $&peak_mv mV is off its target of $&target_mv mV"
      let failed = 1
      let done = 1
    end

    * The pre-pulse must leave the output within 20 % of the opposite rail, or nothing is measured.
    if state_before > -0.3
      echo "receiver bench: output is not in the opposite state before the pulse, polarity $polarity"
      let failed = 1
      let done = 1
    end

    * a set crosses mid-rail within one UI of the pad peak and holds to the end
    let toggled = 0
    if state_bound > 0
      if state_end > 0
        let toggled = 1
      end
    end

    if attempt = 0
      if state_end > 0
        echo "receiver bench: output ends in the pulse state with no pulse, polarity $polarity"
        let failed = 1
        let done = 1
      end
    end
    if attempt = 1
      if toggled = 0
        let result_mv = limit_mv
        echo "receiver did not set, polarity $polarity"
        let done = 1
      end
      let high_peak_mv = peak_mv
    end
    if attempt > 1
      if toggled = 1
        let high_mv = target_mv
        let high_peak_mv = peak_mv
      else
        let low_mv = target_mv
      end
    end
    if done = 0
      if attempt > 0
        if high_mv - low_mv <= 0.5
          let result_mv = high_peak_mv
          let done = 1
        end
      end
    end
    let attempt = attempt + 1
    if attempt > 30
      echo "receiver bench: bisection did not converge"
      let failed = 1
      let done = 1
    end
  end

  if $polarity > 0
    let set_mv = result_mv
  else
    let reset_mv = result_mv
  end
end

if failed = 0
  let set_mv = floor(set_mv * 10 + 0.5) / 10
  let reset_mv = floor(reset_mv * 10 + 0.5) / 10
  let min_pulse_mv = set_mv
  let immunity_mv = reset_mv
  if reset_mv > set_mv
    let min_pulse_mv = reset_mv
    let immunity_mv = set_mv
  end
  echo "set_mv = $&set_mv"
  echo "reset_mv = $&reset_mv"
  echo "min_pulse_mv = $&min_pulse_mv"
  echo "immunity_mv = $&immunity_mv"
else
  echo "receiver bench failed, no figures"
end
quit
.endc
