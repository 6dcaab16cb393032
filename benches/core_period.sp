* pdro_core period, duty cycle and delay with bench currents and pdro_rcomp as R

* supply ramp from 0 V, then a reset pulse
VDD VDD 0 PWL(0 0 5u {vdd})
VRST RST 0 PWL(0 0 6u 0 6.01u {vdd} 8u {vdd} 8.01u 0)

* I1 and I2 from the bench, 0.5 uA each, falling to zero as their node nears VDD
BI1 VDD VR I = 0.5u * (1 - exp(-max(v(VDD, VR), 0) / 0.03))
BI2 VDD VC I = 0.5u * (1 - exp(-max(v(VDD, VC), 0) / 0.03))

* comparator bias, 0.1 uA drawn from its diode
BIB IB 0 I = 0.1u * (1 - exp(-max(v(IB), 0) / 0.03))

* PSA gate from a diode-connected nfet at a PTAT 0.25 uA, code 128
XREG VG VG 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17
BREG 0 VG I = 0.25u * (temper + 273.15) / 300.15
XR VR VG VDD 0 0 0 0 0 0 0 VDD 0 pdro_rcomp

* the core
XCORE VC VR IB RST CLK VDD 0 pdro_core

* Gear with trtol=1, reltol=3e-4 and a 100 ns step limit, the setting of the block's benches, whose
* period agrees within 0.02% with a 1 ns, reltol=1e-5 run at tt, ss_cold and ff_hot
* klu selects ngspice's faster sparse solver
.options method=gear trtol=1 reltol=3e-4 klu
.save v(VDD) v(CLK) v(VC) v(VR) v(xcore.ph1) v(xcore.ph2)
.tran 100n 600u 0 100n

.control
* run in 2 us steps until the sixth CLK rise after the reset, at most 600 us, so that a slow
* corner (10.5 us at hh, 100 C and 1.1 V) still has its four whole periods. The rises are counted
* from the samples, since a measure that finds no edge prints an error line
stop when time > 20u
run
let t_stop = 20u
while t_stop < 600u
  let points = length(time)
  let high = v(CLK) gt 0.5
  let later = time[1,points - 1]
  let rising = high[1,points - 1] * (1 - high[0,points - 2]) * (later gt 8.5u)
  let rises = floor(mean(rising) * (points - 1) + 0.5)
  if rises >= 6
    break
  end
  let t_stop = t_stop + 2u
  delete all
  stop when time > $&t_stop
  resume
end
let t_stop = time[length(time) - 1] + 1u
delete all
stop when time > $&t_stop
resume
let half = v(VDD) / 2

* every measure starts at -1, so that one that finds no edge leaves a value to test
let r2 = -1
let r3 = -1
let r4 = -1
let r5 = -1
let r6 = -1
let f2 = -1
let f3 = -1
let f4 = -1
let f5 = -1
let p1r1 = -1
let p2r1 = -1
let p1r2 = -1
let p2r2 = -1
let p1r3 = -1
let p2r3 = -1
let p2f2 = -1
let x3 = -1
let x4 = -1
let x5 = -1
let x6 = -1

* CLK edges after the reset, skipping the first period
meas tran r2 when v(CLK)=half rise=2 td=8.5u
meas tran r6 when v(CLK)=half rise=6 td=8.5u
meas tran f2 when v(CLK)=half fall=2 td=8.5u
meas tran f3 when v(CLK)=half fall=3 td=8.5u
meas tran f4 when v(CLK)=half fall=4 td=8.5u
meas tran f5 when v(CLK)=half fall=5 td=8.5u
meas tran r3 when v(CLK)=half rise=3 td=8.5u
meas tran r4 when v(CLK)=half rise=4 td=8.5u
meas tran r5 when v(CLK)=half rise=5 td=8.5u

* switch gates closing after the reset, PH1 at odd crossings and PH2 at even ones
meas tran p1r1 when v(xcore.ph1)=half rise=1 td=8.5u
meas tran p2r1 when v(xcore.ph2)=half rise=1 td=8.5u
meas tran p1r2 when v(xcore.ph1)=half rise=2 td=8.5u
meas tran p2r2 when v(xcore.ph2)=half rise=2 td=8.5u
meas tran p1r3 when v(xcore.ph1)=half rise=3 td=8.5u
meas tran p2r3 when v(xcore.ph2)=half rise=3 td=8.5u
meas tran p2f2 when v(xcore.ph2)=half fall=2 td=8.5u

* each crossing of VC over VR, looked for from 200 ns after the previous swap
let over = v(VC) - v(VR)
let from3 = p2r1 + 200n
let from4 = p1r2 + 200n
let from5 = p2r2 + 200n
let from6 = p1r3 + 200n
meas tran x3 when over=0 rise=1 td=$&from3
meas tran x4 when over=0 rise=1 td=$&from4
meas tran x5 when over=0 rise=1 td=$&from5
meas tran x6 when over=0 rise=1 td=$&from6

* figures from four whole periods, printed only when every edge was found and the four periods
* agree within 1%
if r2 > 0 & r3 > 0 & r4 > 0 & r5 > 0 & r6 > 0 & f2 > 0 & f3 > 0 & f4 > 0 & f5 > 0 & p1r1 > 0 & p2r1 > 0 & p1r2 > 0 & p2r2 > 0 & p1r3 > 0 & p2r3 > 0 & p2f2 > 0 & x3 > 0 & x4 > 0 & x5 > 0 & x6 > 0
  let p1 = r3 - r2
  let p2 = r4 - r3
  let p3 = r5 - r4
  let p4 = r6 - r5
  let spread = (abs(p2 - p1) + abs(p3 - p1) + abs(p4 - p1)) / p1
  let period = (r6 - r2) / 4
  let high = ((f2 - r2) + (f3 - r3) + (f4 - r4) + (f5 - r5)) / 4
  let f_khz = 1e-3 / period
  let period_us = period * 1e6
  let duty_pct = 100 * high / period
  let t_delay_ns = 1e9 * ((p1r2 - x3) + (p2r2 - x4) + (p1r3 - x5) + (p2r3 - x6)) / 4
  let gap_ns = 1e9 * (p1r2 - p2f2)
  if spread < 0.01
    echo "f_khz = $&f_khz"
    echo "period_us = $&period_us"
    echo "duty_pct = $&duty_pct"
    echo "t_delay_ns = $&t_delay_ns"
    echo "gap_ns = $&gap_ns"
  else
    echo "the four periods differ by $&spread of the first, so no figure is printed"
  end
else
  echo "core_period: an edge or crossing is missing, so no figure is printed"
end
.endc
.end
