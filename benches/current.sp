* pdro average supply current at the default code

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
.save v(VDD) v(CLK) i(VDD)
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

* four whole periods after the first three, which settle the bias and V_R
let r4 = -1
let r8 = -1
meas tran r4 when v(CLK)=half rise=4 td=8.01u
meas tran r8 when v(CLK)=half rise=8 td=8.01u
if r4 > 0 & r8 > 0
  meas tran supply avg i(VDD) from=$&r4 to=$&r8
  let idd_ua = -1e6 * supply
  echo "idd_ua = $&idd_ua"
else
  echo "current: fewer than four whole periods after start-up, so no figure is printed"
end
.endc
.end
