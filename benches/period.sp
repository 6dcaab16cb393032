* pdro period, duty cycle and delay at the default code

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
.save v(VDD) v(CLK) v(xdut.VC) v(xdut.VR) v(xdut.xcore.ph1) v(xdut.xcore.ph2)
.tran 20n 600u 0 20n

.control
* run in 2 us steps until the eighth CLK rise after the start pulse, at most 600 us
stop when time > 20u
run
let t_stop = 20u
let edge = -1
while t_stop < 600u
  let edge = -1
  meas tran edge when v(CLK)=0.5 rise=8 td=8.01u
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

* CLK edges; the first three periods after the pulse settle the bias and V_R to 0.002% of the
* later periods at tt, ss_cold and ff_hot
let r4 = -1
let r5 = -1
let r6 = -1
let r7 = -1
let r8 = -1
let f4 = -1
let f5 = -1
let f6 = -1
let f7 = -1
meas tran r4 when v(CLK)=half rise=4 td=8.01u
meas tran r5 when v(CLK)=half rise=5 td=8.01u
meas tran r6 when v(CLK)=half rise=6 td=8.01u
meas tran r7 when v(CLK)=half rise=7 td=8.01u
meas tran r8 when v(CLK)=half rise=8 td=8.01u
meas tran f4 when v(CLK)=half fall=4 td=8.01u
meas tran f5 when v(CLK)=half fall=5 td=8.01u
meas tran f6 when v(CLK)=half fall=6 td=8.01u
meas tran f7 when v(CLK)=half fall=7 td=8.01u

* four crossings of VC over VR after r4, each to the next switch gate closing
let over = v(xdut.VC) - v(xdut.VR)
let delay_sum = 0
let crossings = 0
let start = r4
let k = 1
while k <= 4
  let s1 = -1
  let s2 = -1
  let cross = -1
  meas tran s1 when v(xdut.xcore.ph1)=half rise=1 td=$&start
  meas tran s2 when v(xdut.xcore.ph2)=half rise=1 td=$&start
  let swap = s1
  if s2 > 0
    if s1 < 0 | s2 < s1
      let swap = s2
    end
  end
  let look = swap + 200n
  meas tran cross when over=0 rise=1 td=$&look
  let s1 = -1
  let s2 = -1
  meas tran s1 when v(xdut.xcore.ph1)=half rise=1 td=$&cross
  meas tran s2 when v(xdut.xcore.ph2)=half rise=1 td=$&cross
  let closed = s1
  if s2 > 0
    if s1 < 0 | s2 < s1
      let closed = s2
    end
  end
  if swap > 0 & cross > 0 & closed > 0
    let delay_sum = delay_sum + closed - cross
    let crossings = crossings + 1
  end
  let start = closed
  let k = k + 1
end

* figures only from four whole periods each within 1% of the first, and four crossings
if r4 > 0 & r5 > 0 & r6 > 0 & r7 > 0 & r8 > 0 & f4 > 0 & f5 > 0 & f6 > 0 & f7 > 0 & crossings = 4
  let p1 = r5 - r4
  let p2 = r6 - r5
  let p3 = r7 - r6
  let p4 = r8 - r7
  let spread = abs(p2 - p1)
  if abs(p3 - p1) > spread
    let spread = abs(p3 - p1)
  end
  if abs(p4 - p1) > spread
    let spread = abs(p4 - p1)
  end
  let spread = spread / p1
  let period = (r8 - r4) / 4
  let high = ((f4 - r4) + (f5 - r5) + (f6 - r6) + (f7 - r7)) / 4
  let f_khz = 1e-3 / period
  let period_us = period * 1e6
  let duty_pct = 100 * high / period
  let t_delay_ns = 1e9 * delay_sum / 4
  if spread < 0.01
    echo "f_khz = $&f_khz"
    echo "period_us = $&period_us"
    echo "duty_pct = $&duty_pct"
    echo "t_delay_ns = $&t_delay_ns"
  else
    echo "period: a period differs by $&spread of the first, so no figure is printed"
  end
else
  echo "period: fewer than four whole periods or crossings after start-up, so no figure is printed"
end
.endc
.end
