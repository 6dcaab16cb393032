* pdro_core period, duty cycle and delay with bench currents and pdro_rcomp as R

* supply ramp from 0 V, then a reset pulse
VDD VDD 0 PWL(0 0 5u {vdd})
VRST RST 0 PWL(0 0 6u 0 6.01u {vdd} 8u {vdd} 8.01u 0)

* I1 and I2 from the bench, 0.5 uA each, falling to zero as their node nears VDD
.param ibench = 0.5u
.csparam ibench = {ibench}
BI1 VDD VR I = {ibench} * (1 - exp(-max(v(VDD, VR), 0) / 0.03))
BI2 VDD VC I = {ibench} * (1 - exp(-max(v(VDD, VC), 0) / 0.03))

* comparator bias, 0.1 uA drawn from its diode
BIB IB 0 I = 0.1u * (1 - exp(-max(v(IB), 0) / 0.03))

* gate regulators fed with PTAT currents as the bias cell feeds them, code 128
XVREG VGA VGB 0 pdro_vreg
BGA 0 VGA I = 0.25u * (temper + 273.15) / 300.15
BGB 0 VGB I = 0.25u * (temper + 273.15) / 300.15
XR VR VGA VGB VDD 0 0 0 0 0 0 0 VDD 0 pdro_rcomp

* the core
XCORE VC VR IB RST CLK VDD 0 pdro_core

* Gear with reltol=1e-4 and a 20 ns step limit, the setting of the block's benches, whose period
* agrees within 0.01% with a 1 ns, reltol=1e-5 run at tt, ss_cold and ff_hot
* klu selects ngspice's faster sparse solver
.options method=gear reltol=1e-4 klu
.save v(VDD) v(CLK) v(VC) v(VR) v(xcore.ph1) v(xcore.ph2) v(xcore.v1) v(xcore.v2) v(xcore.cmpo)
.tran 20n 600u 0 20n

.control
* V_R settles through R C3, about 3.3 us at hh, 100 C and 1.1 V, so the measures start at 40 us,
* about ten of those time constants after the reset. Run in 2 us steps until the sixth CLK rise
* after 40 us, at most 600 us, so that a slow corner (10.2 us at hh, 100 C and 1.1 V) still has
* its four whole periods. The rises are counted from the samples, since a measure that finds no
* edge prints an error line
stop when time > 50u
run
let t_stop = 50u
while t_stop < 600u
  let points = length(time)
  let high = v(CLK) gt 0.5
  let later = time[1,points - 1]
  let rising = high[1,points - 1] * (1 - high[0,points - 2]) * (later gt 40u)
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
let vr_mean = -1
let vr3 = -1
let vr4 = -1
let vr5 = -1
let vr6 = -1
let vk3 = -1
let va3 = -1
let c3 = -1
let vk4 = -1
let va4 = -1
let c4 = -1
let vk5 = -1
let va5 = -1
let c5 = -1
let vk6 = -1
let va6 = -1
let c6 = -1

* CLK rises after 40 us, skipping the first period, and the fall after each rise
meas tran r2 when v(CLK)=half rise=2 td=40u
meas tran r3 when v(CLK)=half rise=3 td=40u
meas tran r4 when v(CLK)=half rise=4 td=40u
meas tran r5 when v(CLK)=half rise=5 td=40u
meas tran r6 when v(CLK)=half rise=6 td=40u
if r2 > 0 & r3 > 0 & r4 > 0 & r5 > 0
  meas tran f2 when v(CLK)=half fall=1 td=$&r2
  meas tran f3 when v(CLK)=half fall=1 td=$&r3
  meas tran f4 when v(CLK)=half fall=1 td=$&r4
  meas tran f5 when v(CLK)=half fall=1 td=$&r5
end

* switch gates closing, each after the one before, from PH1's first rise after 40 us: PH2's
* rises come at odd crossings and PH1's at even ones, and PH2 falls just before PH1 rises
meas tran p1r1 when v(xcore.ph1)=half rise=1 td=40u
if p1r1 > 0
  meas tran p2r1 when v(xcore.ph2)=half rise=1 td=$&p1r1
end
if p2r1 > 0
  meas tran p1r2 when v(xcore.ph1)=half rise=1 td=$&p2r1
  meas tran p2f2 when v(xcore.ph2)=half fall=1 td=$&p2r1
end
if p1r2 > 0
  meas tran p2r2 when v(xcore.ph2)=half rise=1 td=$&p1r2
end
if p2r2 > 0
  meas tran p1r3 when v(xcore.ph1)=half rise=1 td=$&p2r2
end
if p1r3 > 0
  meas tran p2r3 when v(xcore.ph2)=half rise=1 td=$&p1r3
end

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

* V_R at each decision, and its mean over the four periods, which is I1 R since the average
* current through C3 is zero
if r2 > 0 & r6 > 0 & x3 > 0 & x4 > 0 & x5 > 0 & x6 > 0
  meas tran vr_mean avg v(VR) from=$&r2 to=$&r6
  meas tran vr3 find v(VR) at=$&x3
  meas tran vr4 find v(VR) at=$&x4
  meas tran vr5 find v(VR) at=$&x5
  meas tran vr6 find v(VR) at=$&x6
end

* the charging capacitor's top plate at each decision and 5% into its ramp from the swap that closed
* its switch, when the charge that VC's node shares at the swap has settled; C2 charges before x3
* and x5, C1 before x4 and x6. The comparator's output falls between each crossing and the swap
* after it
if x3 > 0 & x4 > 0 & x5 > 0 & x6 > 0 & p2r1 > 0 & p1r2 > 0 & p2r2 > 0 & p1r3 > 0
  let ta3 = p2r1 + 0.05 * (x3 - p2r1)
  meas tran vk3 find v(xcore.v2) at=$&x3
  meas tran va3 find v(xcore.v2) at=$&ta3
  meas tran c3 when v(xcore.cmpo)=half fall=1 td=$&x3
  let ta4 = p1r2 + 0.05 * (x4 - p1r2)
  meas tran vk4 find v(xcore.v1) at=$&x4
  meas tran va4 find v(xcore.v1) at=$&ta4
  meas tran c4 when v(xcore.cmpo)=half fall=1 td=$&x4
  let ta5 = p2r2 + 0.05 * (x5 - p2r2)
  meas tran vk5 find v(xcore.v2) at=$&x5
  meas tran va5 find v(xcore.v2) at=$&ta5
  meas tran c5 when v(xcore.cmpo)=half fall=1 td=$&x5
  let ta6 = p1r3 + 0.05 * (x6 - p1r3)
  meas tran vk6 find v(xcore.v1) at=$&x6
  meas tran va6 find v(xcore.v1) at=$&ta6
  meas tran c6 when v(xcore.cmpo)=half fall=1 td=$&x6
end

* figures from four whole periods, printed only when every edge was found and the four periods
* agree within 1%
if r2 > 0 & r3 > 0 & r4 > 0 & r5 > 0 & r6 > 0 & f2 > 0 & f3 > 0 & f4 > 0 & f5 > 0 & p1r1 > 0 & p2r1 > 0 & p1r2 > 0 & p2r2 > 0 & p1r3 > 0 & p2r3 > 0 & p2f2 > 0 & x3 > 0 & x4 > 0 & x5 > 0 & x6 > 0 & vr_mean > 0 & vr3 > 0 & vr4 > 0 & vr5 > 0 & vr6 > 0 & va3 > -1 & vk3 > va3 & c3 > 0 & va4 > -1 & vk4 > va4 & c4 > 0 & va5 > -1 & vk5 > va5 & c5 > 0 & va6 > -1 & vk6 > va6 & c6 > 0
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
  let kick_pct = 100 * ((vr3 + vr4 + vr5 + vr6) / 4 / vr_mean - 1)
  let vr_mv = 1e3 * vr_mean
  let dec_mv = 1e3 * (vr3 + vr4 + vr5 + vr6) / 4
  let switch_mv = 1e3 * ((vr3 - vk3) + (vr4 - vk4) + (vr5 - vk5) + (vr6 - vk6)) / 4
  let slope3 = (vk3 - va3) / (x3 - ta3)
  let slope4 = (vk4 - va4) / (x4 - ta4)
  let slope5 = (vk5 - va5) / (x5 - ta5)
  let slope6 = (vk6 - va6) / (x6 - ta6)
  let start_mv = 1e3 * ((va3 - slope3 * (ta3 - p2r1)) + (va4 - slope4 * (ta4 - p1r2)) + (va5 - slope5 * (ta5 - p2r2)) + (va6 - slope6 * (ta6 - p1r3))) / 4
  let c1_eff_pf = 1e12 * ibench * (1 / slope4 + 1 / slope6) / 2
  let c2_eff_pf = 1e12 * ibench * (1 / slope3 + 1 / slope5) / 2
  let comp_ns = 1e9 * ((c3 - x3) + (c4 - x4) + (c5 - x5) + (c6 - x6)) / 4
  let i_ua = 1e6 * ibench
  if spread < 0.01
    echo "f_khz = $&f_khz"
    echo "period_us = $&period_us"
    echo "duty_pct = $&duty_pct"
    echo "t_delay_ns = $&t_delay_ns"
    echo "gap_ns = $&gap_ns"
    echo "kick_pct = $&kick_pct"
    echo "vr_mv = $&vr_mv"
    echo "dec_mv = $&dec_mv"
    echo "switch_mv = $&switch_mv"
    echo "start_mv = $&start_mv"
    echo "c1_eff_pf = $&c1_eff_pf"
    echo "c2_eff_pf = $&c2_eff_pf"
    echo "comp_ns = $&comp_ns"
    echo "i_ua = $&i_ua"
  else
    echo "the four periods differ by $&spread of the first, so no figure is printed"
  end
else
  echo "core_period: an edge or crossing is missing, so no figure is printed"
end
.endc
.end
