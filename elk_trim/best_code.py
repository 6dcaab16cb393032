"""Best trim code of the composite, bench against every code"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from elk_trim import ngspice, rcomp_parts

CORNER = "tt"
VDD = 1.2
TEMPERATURES_C = (-20, 0, 27, 50, 75, 100)
REFERENCE_C = 27
# The bias cell rests below this I1, and the run then gives no table
LEAST_I1_A = 0.3e-6
BENCH = Path("benches/rcomp_best.sp")
NETLISTS = tuple(Path(f"build/netlist/{cell}.spice")
                 for cell in ("pdro_bias", "pdro_startup", "pdro_vreg", "pdro_rcomp"))
RUN_ROOT = Path("build/best_code")
BENCH_NAMES = ["best_code", "dev_pct", "r27_kohm"]

# Runs side by side, each over a quarter of the codes
WORKERS = 4
CHUNK = 64

# The bench may stop at a code whose deviation ties the least within this share of a percent
TIE_PCT = 0.005


class BestCodeError(Exception):
    pass


# Deviation and pick

def deviation_pct(resistances):
    """Return the largest deviation of R from its 27 C value, in percent, from {temp: R}."""
    if REFERENCE_C not in resistances:
        raise BestCodeError(f"no resistance at {REFERENCE_C} C among {sorted(resistances)}")
    reference = resistances[REFERENCE_C]
    values = list(resistances.values())
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
        raise BestCodeError(f"resistances must be positive numbers, not {values}")
    return 100 * max(abs(r / reference - 1) for r in values)


def least(deviations):
    """Return (code, deviation) of the least deviation; the lower code wins a tie."""
    if not deviations:
        raise BestCodeError("no code was measured")
    return min(sorted(deviations.items()), key=lambda item: item[1])


def judge(bench, every):
    """Return a failure message, or None when the bench's code is the least of every code."""
    code, dev = least(every)
    if bench["best_code"] not in every:
        return f"the bench chose code {bench['best_code']}, which is not a code from 0 to 255"
    own = every[bench["best_code"]]
    if abs(own - bench["dev_pct"]) > TIE_PCT:
        return (f"the bench printed {bench['dev_pct']:.4f}% at code {bench['best_code']}, "
                f"where every-code gives {own:.4f}%")
    if own - dev > TIE_PCT:
        return (f"the bench chose code {bench['best_code']} ({own:.4f}%), but code {code} "
                f"gives {dev:.4f}%")
    return None


# Decks

def header(library, netlists):
    lines = [f".lib {library} {CORNER}", f".param vdd={VDD:g}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    return lines


def bench_deck(library, netlists, bench=BENCH):
    text = Path(bench).read_text()
    title, body = text.split("\n", 1)
    control_end = body.rindex(".endc")
    body = body[:control_end] + ngspice.finish_line() + "\n" + body[control_end:]
    return "\n".join([title] + header(library, netlists) + [body])


def every_deck(library, netlists, codes=range(rcomp_parts.LARGEST_CODE + 1)):
    """Run codes at every temperature, one operating point each, fed as the bench is."""
    lines = [f"* pdro_rcomp at codes {min(codes)} to {max(codes)}, {CORNER}"]
    lines += header(library, netlists)
    lines += ["VDD VDD 0 {vdd}",
              "XBIAS I1 VCX ICX VGA VGB PBC PC NB NC PB VDD 0 pdro_bias",
              "XSTART 0 RST PBC PC NB NC PB VDD 0 pdro_startup",
              "XVREG VGA VGB 0 pdro_vreg",
              "VCX VCX 0 0.3",
              "VICX ICX 0 {vdd - 0.5}",
              ".nodeset v(NB)=0.3 v(NC)=0.6 v(PBC)={vdd - 0.45} v(PC)={vdd - 0.75} "
              "v(PB)={vdd - 0.75}"]
    lines += [f"VD{k} D{k} 0 0" for k in range(rcomp_parts.BITS)]
    pins = " ".join(f"D{k}" for k in reversed(range(rcomp_parts.BITS)))
    lines += ["VI1 I1 T 0", f"X1 T VGA VGB {pins} VDD 0 pdro_rcomp", "", ".control"]
    for code in codes:
        bits = rcomp_parts.code_bits(code)
        lines += [f"alter vd{k} dc = {VDD if k in bits else 0:g}" for k in range(rcomp_parts.BITS)]
        lines.append(f'echo "code = {code}"')
        for t in TEMPERATURES_C:
            lines += [f"option temp={t}", "op", "let r = v(T) / i(VI1)", "let i1 = i(VI1)",
                      f'echo "r_t{t + 20} = $&r"', f'echo "i1_t{t + 20} = $&i1"']
    lines += [ngspice.finish_line(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def merged(parts):
    """Join the values of the runs of consecutive code ranges, in order."""
    values = {}
    for part in parts:
        for name, column in part.items():
            values.setdefault(name, []).extend(column)
    return values


def every_table(values):
    """Return {code: {temp: R}} from the printed values, and stop on a gap."""
    codes = [int(c) for c in values["code"]]
    if codes != list(range(rcomp_parts.LARGEST_CODE + 1)):
        raise BestCodeError(f"the run printed {len(codes)} codes, not 0 to 255 in order")
    table = {}
    for index, code in enumerate(codes):
        row = {}
        for t in TEMPERATURES_C:
            column, currents = values[f"r_t{t + 20}"], values[f"i1_t{t + 20}"]
            if len(column) != len(codes) or len(currents) != len(codes):
                raise BestCodeError(f"{len(column)} values at {t} C for {len(codes)} codes")
            if not currents[index] >= LEAST_I1_A:
                raise BestCodeError(f"I1 was {currents[index]:.3g} A at code {code} and {t} C, "
                                    "so the bias cell rested")
            row[t] = column[index]
        table[code] = row
    return table


# Command

def main(run_root=RUN_ROOT):
    library = ngspice.library()
    for path in NETLISTS:
        if not path.is_file():
            raise BestCodeError(f"{path} does not exist, so run 'make netlist' first")

    print(f"best-code: the rcomp_best bench at {CORNER}")
    printed = ngspice.run(bench_deck(library, NETLISTS), Path(run_root) / "bench", BENCH_NAMES)
    bench = {name: printed[name][-1] for name in BENCH_NAMES}
    bench["best_code"] = int(bench["best_code"])
    print(f"best-code: bench code {bench['best_code']}, {bench['dev_pct']:.4f}%")

    print(f"best-code: every code at {CORNER}, {len(TEMPERATURES_C)} temperatures each")
    names = ["code"] + [f"{kind}_t{t + 20}" for kind in ("r", "i1") for t in TEMPERATURES_C]
    chunks = [range(start, start + CHUNK)
              for start in range(0, rcomp_parts.LARGEST_CODE + 1, CHUNK)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        parts = list(pool.map(lambda chunk: ngspice.run(
            every_deck(library, NETLISTS, chunk), Path(run_root) / f"every_{chunk.start}", names),
            chunks))
    table = every_table(merged(parts))
    deviations = {code: deviation_pct(row) for code, row in table.items()}
    code, dev = least(deviations)
    for neighbour in range(max(code - 2, 0), min(code + 3, rcomp_parts.LARGEST_CODE + 1)):
        print(f"best-code: code {neighbour:3d} {deviations[neighbour]:.4f}%, "
              f"R27 {table[neighbour][REFERENCE_C] / 1e3:.2f} kOhm")
    print(f"best-code: every code gives code {code}, {dev:.4f}%")

    failure = judge(bench, deviations)
    if failure:
        raise BestCodeError(failure)
    print("best-code: the bench's code is the least deviation of every code")
