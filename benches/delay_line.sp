delay_line and clock_buffer over all 64 codes, then a code step while the clock runs

* supplies
vline line_supply 0 {vdd}
vbuffer buffer_supply 0 {vdd}

* clock from the pulse receiver
* a 75 ps ramp gives 60 ps from 10 to 90 percent
vclock source 0 pulse(0 {vdd} 0.5n 75p 75p 425p 1n)
rsource source input 200

xline input delayed code0 code1 code2 code3 code4 code5 line_supply 0 delay_line
xbuffer delayed clock clock_b buffer_supply 0 clock_buffer

* clock loads
* one real sampler and the divider, the other fifteen samplers at 25 fF per phase and the tree wire as capacitors
vload load_supply 0 {vdd}
vdata data_level 0 0
xsampler data_level clock clock_b even odd load_supply 0 sampler
xdivider clock load_supply phase0 phase1 word_clock load_supply 0 rx_clock_divider
xsamplers_clock clock 0 cparasitic c=375f
xsamplers_clock_b clock_b 0 cparasitic c=375f
xtree_clock clock 0 cparasitic c=150f
xtree_clock_b clock_b 0 cparasitic c=150f

* code levels
* each bit moves from bit to next at step_time, so the sweep sets both alike
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0
.param next0=0 next1=0 next2=0 next3=0 next4=0 next5=0
.param step_time=1u
vcode0 code0 0 pwl(0 {bit0*vdd} {step_time} {bit0*vdd} {step_time+100p} {next0*vdd})
vcode1 code1 0 pwl(0 {bit1*vdd} {step_time} {bit1*vdd} {step_time+100p} {next1*vdd})
vcode2 code2 0 pwl(0 {bit2*vdd} {step_time} {bit2*vdd} {step_time+100p} {next2*vdd})
vcode3 code3 0 pwl(0 {bit3*vdd} {step_time} {bit3*vdd} {step_time+100p} {next3*vdd})
vcode4 code4 0 pwl(0 {bit4*vdd} {step_time} {bit4*vdd} {step_time+100p} {next4*vdd})
vcode5 code5 0 pwl(0 {bit5*vdd} {step_time} {bit5*vdd} {step_time+100p} {next5*vdd})

.tran 10p 5n

.control
let period = 1n
let first_rise = 0.5375n
let rise_delay = vector(64)*0
let fall_delay = vector(64)*0
let line_power = vector(64)*0
let buffer_power = vector(64)*0
let failed = 0
let settled = 0
let shortest = 1
let longest = 0
let start_code = 0
let end_code = 0
let offset = 0
let previous = 0
let step_at = 0
let slowest = 0
let stop = 0
echo "code,rise_ps,fall_ps" > delay_table.csv

* sweep
let code = 0
while code < 64
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  alterparam bit5 = $&b5
  alterparam next0 = $&b0
  alterparam next1 = $&b1
  alterparam next2 = $&b2
  alterparam next3 = $&b3
  alterparam next4 = $&b4
  alterparam next5 = $&b5
  alterparam step_time = 1u
  reset

* the first pulse after the operating point comes out short on a long line, and the off
* loads take a few more periods to settle, so every code is measured on the same pulse
* (settled), which comes out of the line after the third input pulse
  if code eq 0
    let stop = first_rise + 8n
  else
    let stop = first_rise + (settled - 1)*period + 1.6n
  end
  tran 10p $&stop

  let half = 0.5*v(line_supply)[0]
  if code eq 0
    let tin = -1
    let tout = -1
    meas tran tin when v(input)=$&half rise=3 > /dev/null
    meas tran tout when v(clock)=$&half rise=3 > /dev/null
    if tin < 0 or tout < 0
      echo measurement missing at code 0
      let failed = 1
      break
    end
    let settled = 3 + floor((tout - tin + 1.4n)/period)
  end
  let pulse = settled
  let tin = -1
  let tin_fall = -1
  let tout = -1
  let tout_fall = -1
  meas tran tin when v(input)=$&half rise=$&pulse > /dev/null
  meas tran tin_fall when v(input)=$&half fall=$&pulse > /dev/null
  if code eq 0
    meas tran tout when v(clock)=$&half rise=$&pulse > /dev/null
    meas tran tout_fall when v(clock)=$&half fall=$&pulse > /dev/null
  else
    meas tran tout when v(clock)=$&half rise=1 td=$&tin > /dev/null
    meas tran tout_fall when v(clock)=$&half fall=1 td=$&tin_fall > /dev/null
  end
  if tin < 0 or tin_fall < 0 or tout < 0 or tout_fall < 0
    echo measurement missing at code $&code
    let failed = 1
    break
  end

  let rise = tout - tin
  let fall = tout_fall - tin_fall
  if code gt 0
    let rise = rise + period*floor((rise_delay[code-1] - rise)/period + 0.5)
    let fall = fall + period*floor((fall_delay[code-1] - fall)/period + 0.5)
  end
  if rise > (settled - 2)*period or fall > (settled - 2)*period
    echo delay at code $&code is too long for the settled pulse
    let failed = 1
    break
  end
  let rise_delay[code] = rise
  let fall_delay[code] = fall

  let window_end = tin + period
  meas tran line_current avg i(vline) from=$&tin to=$&window_end > /dev/null
  meas tran buffer_current avg i(vbuffer) from=$&tin to=$&window_end > /dev/null
  let line_power[code] = -line_current*v(line_supply)[0]
  let buffer_power[code] = -buffer_current*v(buffer_supply)[0]

  let rise_ps = rise*1e12
  let fall_ps = fall*1e12
  echo "$&code,$&rise_ps,$&fall_ps" >> delay_table.csv
  let code = code + 1
end

* sweep figures
if failed eq 0
  let steps = rise_delay[1,63] - rise_delay[0,62]
  let min_step_ps = vecmin(steps)*1e12
  let max_step_ps = vecmax(steps)*1e12
  let span_ps = (rise_delay[63] - rise_delay[0])*1e12
  echo min_step_ps = $&min_step_ps
  echo max_step_ps = $&max_step_ps
  echo span_ps = $&span_ps

  let code0_ps = rise_delay[0]*1e12
  let skew = abs(fall_delay - rise_delay)
  let duty_ps = vecmax(skew)*1e12
  echo delay at code 0 is $&code0_ps ps
  echo largest difference of rising and falling delay over all codes is $&duty_ps ps
  let line_low = line_power[0]*1e3
  let line_high = line_power[63]*1e3
  let buffer_low = buffer_power[0]*1e3
  let buffer_high = buffer_power[63]*1e3
  echo delay line power at code 0 is $&line_low mW
  echo delay line power at code 63 is $&line_high mW
  echo clock buffer power at code 0 is $&buffer_low mW
  echo clock buffer power at code 63 is $&buffer_high mW
end

* code step
* 31 to 32 flips every bit, stepped at four points of the clock period in both directions
if failed eq 0
  let start_code = 31
  while start_code < 33
    if start_code eq 31
      let end_code = 32
    else
      let end_code = 31
    end
    let b0 = start_code - 2*floor(start_code/2)
    let b1 = floor(start_code/2) - 2*floor(start_code/4)
    let b2 = floor(start_code/4) - 2*floor(start_code/8)
    let b3 = floor(start_code/8) - 2*floor(start_code/16)
    let b4 = floor(start_code/16) - 2*floor(start_code/32)
    let b5 = floor(start_code/32)
    alterparam bit0 = $&b0
    alterparam bit1 = $&b1
    alterparam bit2 = $&b2
    alterparam bit3 = $&b3
    alterparam bit4 = $&b4
    alterparam bit5 = $&b5
    let b0 = end_code - 2*floor(end_code/2)
    let b1 = floor(end_code/2) - 2*floor(end_code/4)
    let b2 = floor(end_code/4) - 2*floor(end_code/8)
    let b3 = floor(end_code/8) - 2*floor(end_code/16)
    let b4 = floor(end_code/16) - 2*floor(end_code/32)
    let b5 = floor(end_code/32)
    alterparam next0 = $&b0
    alterparam next1 = $&b1
    alterparam next2 = $&b2
    alterparam next3 = $&b3
    alterparam next4 = $&b4
    alterparam next5 = $&b5

    let offset = 0
    while offset < 4
* phases are read from the third output pulse on, and the step comes after that
      let previous = first_rise + 2*period + rise_delay[start_code] - 0.3n
      let step_at = previous + 0.3n + 0.25*offset*period
      alterparam step_time = $&step_at
      reset
      let slowest = vecmax(rise_delay[31,32])
      let stop = step_at + slowest + 2n
      tran 10p $&stop

      let half = 0.5*v(line_supply)[0]
      let crossing = -1
      meas tran crossing when v(clock)=$&half cross=1 td=$&previous > /dev/null
      if crossing < 0
        echo clock edge missing in the code step
        let failed = 1
        break
      end
      let previous = crossing
      let last = stop - 0.7n
      while previous < last
        let after = previous + 1p
        let crossing = -1
        meas tran crossing when v(clock)=$&half cross=1 td=$&after > /dev/null
        if crossing < 0
          echo clock edge missing in the code step
          let failed = 1
          break
        end
        let phase = crossing - previous
        if phase < shortest
          let shortest = phase
        end
        if phase > longest
          let longest = phase
        end
        let previous = crossing
      end
      if failed eq 1
        break
      end
      let offset = offset + 1
    end
    if failed eq 1
      break
    end
    let start_code = start_code + 1
  end
  if failed eq 0
    let shortest_phase_ps = shortest*1e12
    let longest_ps = longest*1e12
    echo shortest_phase_ps = $&shortest_phase_ps
    echo longest clock phase in the code step is $&longest_ps ps
  end
end
.endc

.end
