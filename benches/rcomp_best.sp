* pdro_rcomp best trim code for temperature, and the deviation of R from 27 C at that code

VDD VDD 0 {vdd}

* I1 and both gate feeds from the bias cell, as in the block, with ST_UP low. I2 and the
* comparator's sink run into sources at their usual voltages
XBIAS I1 VCX ICX VGA VGB PBC PC NB NC PB VDD 0 pdro_bias
XSTART 0 RST PBC PC NB NC PB VDD 0 pdro_startup
XVREG VGA VGB 0 pdro_vreg
VCX VCX 0 0.3
VICX ICX 0 {vdd - 0.5}

* the bias core has a second solution at zero current, so each operating point starts near
* the running one, and a run whose I1 falls below 0.3 uA prints no figure
.nodeset v(NB)=0.3 v(NC)=0.6 v(PBC)={vdd - 0.45} v(PC)={vdd - 0.75} v(PB)={vdd - 0.75}

* code pins, set by the search below
VD7 D7 0 0
VD6 D6 0 0
VD5 D5 0 0
VD4 D4 0 0
VD3 D3 0 0
VD2 D2 0 0
VD1 D1 0 0
VD0 D0 0 0
VI1 I1 T 0
X1 T VGA VGB D7 D6 D5 D4 D3 D2 D1 D0 VDD 0 pdro_rcomp

.control
* every figure is kept in a variable, because each op starts a new plot of vectors. Each
* temperature is its own op from the nodeset: a dc sweep of the temperature falls back on gmin
* stepping at every point in the kit's compatibility mode and takes minutes
op
set high = "$&v(VDD)"
set running = 1

* Bisection on the sign of R(100 C) - R(-20 C), which rises with the code. Codes -1 and 256
* stand for the ends, so that lo always has a negative sign and hi a positive one
set lo = -1
set hi = 256
set steps = 0
while $hi - $lo > 1
  let middle = floor(($lo + $hi) / 2)
  set code = "$&middle"
  set rest = $code
  foreach pin vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7
    let level = ($rest - 2 * floor($rest / 2)) * $high
    let next = floor($rest / 2)
    set rest = "$&next"
    alter $pin dc = $&level
  end
  option temp=-20
  op
  if i(VI1) < 0.3u
    set running = 0
  end
  let r = v(T) / i(VI1)
  set r_cold = "$&r"
  option temp=100
  op
  if i(VI1) < 0.3u
    set running = 0
  end
  let rise = v(T) / i(VI1) - $r_cold
  if rise < 0
    set lo = $code
  else
    set hi = $code
  end
  let count = $steps + 1
  set steps = "$&count"
end

* The code below the sign change, clamped to 0, then the one above, then neighbours while they win
let start = $lo
if start < 0
  let start = 0
end
set first = "$&start"
set code = $first
set best = -1
set best_dev = 1e9
set tried = 0
while $tried < 256
  set rest = $code
  foreach pin vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7
    let level = ($rest - 2 * floor($rest / 2)) * $high
    let next = floor($rest / 2)
    set rest = "$&next"
    alter $pin dc = $&level
  end

  option temp=27
  op
  if i(VI1) < 0.3u
    set running = 0
  end
  let r = v(T) / i(VI1)
  set r_room = "$&r"
  set dev = 0
  foreach t -20 0 50 75 100
    option temp=$t
    op
    if i(VI1) < 0.3u
      set running = 0
    end
    let d = abs(v(T) / i(VI1) / $r_room - 1)
    if d > $dev
      set dev = "$&d"
    end
  end
  let count = $tried + 1
  set tried = "$&count"

  * a code that wins sets the direction of the next step
  let won = $dev lt $best_dev
  let step = $code - $best
  if won
    set step = "$&step"
    set best = $code
    set best_dev = $dev
    set best_r = $r_room
  else
    set step = 0
  end
  if $tried = 1
    let next = $first + 1
  else
    if $tried = 2
      let next = $best - 1
      if $best > $first
        let next = $best + 1
      end
    else
      if $step = 0
        break
      end
      let next = $best + $step
    end
  end
  set code = "$&next"
  if $code < 0
    break
  end
  if $code > 255
    break
  end
end

* a run in which the bias rested at any point prints no figure
if $running = 0
  echo "the bias cell rested at an operating point, so no figure is printed"
  quit
end
let dev_pct = 100 * $best_dev
let r_kohm = $best_r / 1000
echo "best_code = $best"
echo "dev_pct = $&dev_pct"
echo "r27_kohm = $&r_kohm"
echo "bisection_steps = $steps"
echo "codes_tried = $tried"
.endc
.end
