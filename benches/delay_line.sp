delay_line and clock_buffer over all 64 codes, then a code step while the clock runs

* supplies
vline line_supply 0 {vdd}
vbuffer buffer_supply 0 {vdd}

* clock from the pulse receiver
* a 75 ps ramp gives 60 ps from 10 to 90 percent
vclock source 0 pulse(0 {vdd} 0.2n 75p 75p 425p 1n)
rsource source input 200

xline input delayed code0 code1 code2 code3 code4 code5 line_supply 0 delay_line
xbuffer delayed clock clock_b buffer_supply 0 clock_buffer

* clock loads
* one real sampler and the divider on clock_b, then sixteen more samplers (7 fF each) and the tree wire
vload load_supply 0 {vdd}
vdata data_level 0 0
xsampler data_level clock clock_b even odd load_supply 0 sampler
xdivider clock_b load_supply phase0 phase1 word_clock load_supply 0 rx_clock_divider
xsamplers_clock clock 0 cparasitic c=112f
xsamplers_clock_b clock_b 0 cparasitic c=112f
xtree_clock clock 0 cparasitic c=160f
xtree_clock_b clock_b 0 cparasitic c=160f

* code levels
* each bit moves from bit to next at step_time, so the sweep sets both alike
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0
.param next0=0 next1=0 next2=0 next3=0 next4=0 next5=0
.param step_time=1u

* the code step costs about a quarter of the run at slow, so a caller that needs only
* the delay table sets code_step=0
.param code_step=1
.csparam code_step={code_step}

* a caller may time a run of codes alone, so that runs of codes go side by side; the sweep
* figures and the code step need the whole table and are printed only for codes 0 to 63
.param first_code=0 last_code=63
.csparam first_code={first_code}
.csparam last_code={last_code}
vcode0 code0 0 pwl(0 {bit0*vdd} {step_time} {bit0*vdd} {step_time+100p} {next0*vdd})
vcode1 code1 0 pwl(0 {bit1*vdd} {step_time} {bit1*vdd} {step_time+100p} {next1*vdd})
vcode2 code2 0 pwl(0 {bit2*vdd} {step_time} {bit2*vdd} {step_time+100p} {next2*vdd})
vcode3 code3 0 pwl(0 {bit3*vdd} {step_time} {bit3*vdd} {step_time+100p} {next3*vdd})
vcode4 code4 0 pwl(0 {bit4*vdd} {step_time} {bit4*vdd} {step_time+100p} {next4*vdd})
vcode5 code5 0 pwl(0 {bit5*vdd} {step_time} {bit5*vdd} {step_time+100p} {next5*vdd})

.tran 20p 4n

.control
let period = 1n
let first_rise = 0.2375n
let rise_delay = vector(64)*0
let fall_delay = vector(64)*0
let line_power = vector(64)*0
let buffer_power = vector(64)*0
let spacing = vector(2)*0
let failed = 0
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
* the first pulse out of the operating point is short, so every code is timed on the
* second pulse, whose edges find every load node already cycled once
let whole = 0
if first_code eq 0 and last_code eq 63
  let whole = 1
end
if first_code < 0 or last_code > 63 or first_code > last_code
  echo codes $&first_code to $&last_code are not a run within 0 to 63
  let failed = 1
end
let pulse = 2
let code = first_code
while code <= last_code and failed eq 0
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

  if code eq first_code
    let stop = first_rise + (pulse - 1)*period + 4n
  else
    let stop = first_rise + (pulse - 1)*period + 0.5*period + fall_delay[code-1] + 0.15n
  end
  tran 20p $&stop

  let half = 0.5*v(line_supply)[0]
  let tin = -1
  let tin_fall = -1
  let tout = -1
  let tout_fall = -1
  meas tran tin when v(input)=$&half rise=$&pulse > /dev/null
  meas tran tin_fall when v(input)=$&half fall=$&pulse > /dev/null
  if tin < 0 or tin_fall < 0
    echo input edge missing at code $&code
    let failed = 1
    break
  end

* the run's first code counts edges from the operating point; later codes look just ahead of
* the last delay
  if code eq first_code
    meas tran tout when v(clock)=$&half rise=$&pulse > /dev/null
    meas tran tout_fall when v(clock)=$&half fall=$&pulse > /dev/null
  else
    let after = tin + rise_delay[code-1] - 0.25n
    let after_fall = tin_fall + fall_delay[code-1] - 0.25n
    meas tran tout when v(clock)=$&half rise=1 td=$&after > /dev/null
    meas tran tout_fall when v(clock)=$&half fall=1 td=$&after_fall > /dev/null
  end
  if tout < 0 or tout_fall < 0
    echo clock edge missing at code $&code
    let failed = 1
    break
  end
  let rise = tout - tin
  let fall = tout_fall - tin_fall
  if rise < 0 or fall < 0
    echo clock edge ahead of its input at code $&code
    let failed = 1
    break
  end
  let rise_delay[code] = rise
  let fall_delay[code] = fall

  if code eq 0 or code eq 63
    let after = tout - 0.1n
    let tout_b = -1
    meas tran tout_b when v(clock_b)=$&half rise=1 td=$&after > /dev/null
    if tout_b < 0
      echo clock_b edge missing at code $&code
      let failed = 1
      break
    end
    let spacing[floor(code/63)] = tout_b - tout
    let spacing_ps = (tout_b - tout)*1e12
    echo clock to clock_b rising edge spacing at code $&code is $&spacing_ps ps
  end

* power over the period that ends just after the timed pulse leaves the clock buffer
  let window_end = tout_fall + 0.1n
  let window_start = window_end - period
  let line_current = 0
  let buffer_current = 0
  meas tran line_current avg i(vline) from=$&window_start to=$&window_end > /dev/null
  meas tran buffer_current avg i(vbuffer) from=$&window_start to=$&window_end > /dev/null
  if line_current eq 0 or buffer_current eq 0
    echo supply current missing at code $&code
    let failed = 1
    break
  end
  let line_power[code] = -line_current*v(line_supply)[0]
  let buffer_power[code] = -buffer_current*v(buffer_supply)[0]

  let rise_ps = rise*1e12
  let fall_ps = fall*1e12
  echo "$&code,$&rise_ps,$&fall_ps" >> delay_table.csv
  let code = code + 1
end

* sweep figures
if failed eq 0 and whole eq 0
  echo codes $&first_code to $&last_code timed alone: no sweep figures
end
if failed eq 0 and whole eq 1
  let steps = rise_delay[1,63] - rise_delay[0,62]
  let min_step_ps = vecmin(steps)*1e12
  let max_step_ps = vecmax(steps)*1e12
  let span_ps = (rise_delay[63] - rise_delay[0])*1e12
  echo min_step_ps = $&min_step_ps
  echo max_step_ps = $&max_step_ps
  echo span_ps = $&span_ps
  let fall_steps = fall_delay[1,63] - fall_delay[0,62]
  let fall_min_step_ps = vecmin(fall_steps)*1e12
  let fall_max_step_ps = vecmax(fall_steps)*1e12
  echo fall_min_step_ps = $&fall_min_step_ps
  echo fall_max_step_ps = $&fall_max_step_ps

  let code0_ps = rise_delay[0]*1e12
  let skew = abs(fall_delay - rise_delay)
  let duty_ps = vecmax(skew)*1e12
  let spacing_low = spacing[0]*1e12
  let spacing_high = spacing[1]*1e12
  echo delay at code 0 is $&code0_ps ps
  echo largest difference of rising and falling delay over all codes is $&duty_ps ps
  echo clock to clock_b rising edge spacing is $&spacing_low ps at code 0 and $&spacing_high ps at code 63
  let line_low = line_power[0]*1e3
  let line_high = line_power[63]*1e3
  let buffer_low = buffer_power[0]*1e3
  let buffer_high = buffer_power[63]*1e3
  echo delay line power at code 0 is $&line_low mW
  echo delay line power at code 63 is $&line_high mW
  echo clock buffer power at code 0 is $&buffer_low mW
  echo clock buffer power at code 63 is $&buffer_high mW
end
.endc

.control
* code step
* 31 to 32 flips every bit, stepped at four points of the clock period in both directions
if code_step eq 0
  echo code step left out
end
if code_step ne 0 and whole eq 0
  echo the code step needs the whole table: left out, with no figure
end
if failed eq 0 and code_step ne 0 and whole eq 1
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
* phases are read from the second output pulse on, and the step lands within the next period
      let previous = first_rise + period + rise_delay[start_code] - 0.3n
      let step_at = previous + 0.3n + 0.25*offset*period
      alterparam step_time = $&step_at
      reset
      let slowest = vecmax(rise_delay[31,32])
      let stop = step_at + slowest + 1n
      tran 20p $&stop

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
