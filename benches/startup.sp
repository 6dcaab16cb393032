* pdro start-up time at the default code

* default code from the sizing file, clamped to 0 to 255
.include $ROOT/build/netlist/pdro_code.spice
.param code_clamped = {min(max(code, 0), 255)}
.param d7 = {floor(code_clamped / 128) - 2 * floor(code_clamped / 256)}
.param d6 = {floor(code_clamped / 64) - 2 * floor(code_clamped / 128)}
.param d5 = {floor(code_clamped / 32) - 2 * floor(code_clamped / 64)}
.param d4 = {floor(code_clamped / 16) - 2 * floor(code_clamped / 32)}
.param d3 = {floor(code_clamped / 8) - 2 * floor(code_clamped / 16)}
.param d2 = {floor(code_clamped / 4) - 2 * floor(code_clamped / 8)}
.param d1 = {floor(code_clamped / 2) - 2 * floor(code_clamped / 4)}
.param d0 = {code_clamped - 2 * floor(code_clamped / 2)}

* supply ramp from 0 V, then a start pulse that ends at 8.01 us
VDD VDD 0 PWL(0 0 5u {vdd})
VST ST_UP 0 PWL(0 0 6u 0 6.01u {vdd} 8u {vdd} 8.01u 0)
VD7 D7 0 PWL(0 0 5u {vdd * d7})
VD6 D6 0 PWL(0 0 5u {vdd * d6})
VD5 D5 0 PWL(0 0 5u {vdd * d5})
VD4 D4 0 PWL(0 0 5u {vdd * d4})
VD3 D3 0 PWL(0 0 5u {vdd * d3})
VD2 D2 0 PWL(0 0 5u {vdd * d2})
VD1 D1 0 PWL(0 0 5u {vdd * d1})
VD0 D0 0 PWL(0 0 5u {vdd * d0})

XDUT VDD 0 ST_UP D7 D6 D5 D4 D3 D2 D1 D0 CLK pdro

* Gear with reltol=1e-4 and a 20 ns step limit, whose period agrees within 0.01% with a 1 ns,
* reltol=1e-5 run at tt, ss_cold and ff_hot (doc/core.md)
* klu selects ngspice's faster sparse solver
.options method=gear reltol=1e-4 klu
.save v(VDD) v(CLK)
.tran 20n 600u 0 20n

.control
* run to 150 us, and on in 2 us steps until six whole periods start at or after 100 us, the
* start-up row's limit. A period in the window that is 1% off its mean puts the start-up inside
* the window, past the limit
stop when time > 150u
run
let t_stop = 150u
let edge = -1
while t_stop < 600u
  let edge = -1
  meas tran edge when v(CLK)=0.5 rise=7 td=100u
  if edge > 0
    if edge + 1u > t_stop
      let t_stop = edge + 1u
      delete all
      stop when time > $&t_stop
      resume
    end
    break
  end
  let t_stop = t_stop + 2u
  delete all
  stop when time > $&t_stop
  resume
end
let half = v(VDD) / 2

* every CLK rise after the start pulse
let rises = vector(200) * 0
let count = 0
let k = 1
while k <= 200
  let rise = -1
  meas tran rise when v(CLK)=half rise=$&k td=8.01u
  if rise < 0
    break
  end
  let rises[count] = rise
  let count = count + 1
  let k = k + 1
end

* settling window: the whole periods from 100 us on, ending at 150 us or at the sixth
let window_end = 150u
let sixth = -1
let first = -1
let i = 0
while i < count
  if rises[i] >= 100u & first < 0
    let first = i
  end
  let i = i + 1
end
if first >= 0 & first + 6 < count
  let sixth = rises[first + 6]
  if sixth > window_end
    let window_end = sixth
  end
end
let last = -1
let i = 0
while i < count
  if rises[i] <= window_end
    let last = i
  end
  let i = i + 1
end

* mean period of the window, then the first period after which every period is within 1%
if first >= 0 & last - first >= 6
  let mean = (rises[last] - rises[first]) / (last - first)
  let settled = 0
  let i = 0
  while i < last
    if abs((rises[i + 1] - rises[i]) / mean - 1) > 0.01
      let settled = i + 1
    end
    let i = i + 1
  end
  let t_us = 1e6 * (rises[settled] - 8.01u)
  let f_khz = 1e-3 / mean
  let window_periods = last - first
  echo "t_us = $&t_us"
  echo "f_khz = $&f_khz"
  echo "window_periods = $&window_periods"
else
  echo "startup: fewer than six whole periods in the settling window, so no figure is printed"
end
.endc
.end
