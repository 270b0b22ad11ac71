import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UPPER_LEVELS = ["src/ring.spice", "src/ring_pair.spice", "src/brovik.spice"]
FULL_SCALE_MT = 120.0
CODES_BELOW_ZERO = 128
CODES_ABOVE_ZERO = 127
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def at_temperature(header, temp):
    """The sign-off header with its temperature replaced."""
    lines = header.split("\n")
    found = [i for i, line in enumerate(lines) if re.match(r"(?i)^\.temp\s", line)]
    if len(found) != 1:
        raise MeasureError(f"the header holds {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines)


def deck(title, header_path, netlist_path, control):
    parts = [title, f'.include "{header_path}"', f'.include "{netlist_path}"']
    parts += [f'.include "{ROOT / name}"' for name in UPPER_LEVELS]
    parts += [f'.include "{ROOT / "benches/lib/fixture.inc"}"',
              ".csparam dvdd_level={dvdd}", ".csparam avdd_level={vdd}", ".csparam t_enable={t_en}",
              ".control", "save v(ring_a) v(ring_b) v(xdut.cmfb_ctl)",
              "let tref = 1/32768", "let vth = 0.5 * dvdd_level", "let min_periods = 100",
              "let settle_limit = 16", "let measure_cycles = 0", *control, ".endc", ".end", ""]
    return "\n".join(parts)


def transient(stop, steps):
    """Enable, run to the second reference-cycle boundary after it, then the named control steps."""
    lib = ROOT / "benches/lib"
    return ["let tnow = t_enable + 2 * tref", "stop when time = $&tnow", f"tran 10n {stop}",
            *(f".include {lib / step}" for step in steps)]


def search_control():
    return transient("4m", ["search.inc"])


def drift_control(code):
    return [f"let u = {code}", f".include {ROOT / 'benches/lib/code.inc'}", *transient("2m", ["drift.inc"])]


def run(path, log):
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    log.write_text(done.stdout)
    errors = [line for line in done.stdout.split("\n")
              if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {path.name}: {(errors or ['exit code %d' % done.returncode])[0]}; see {log}")
    return done.stdout


def parse_search(text):
    """(trials as (offset-binary code, hertz), (final code, untrimmed hertz, trimmed hertz, hertz at +120 mT))."""
    trials = [(int(round(float(code))), float(diff))
              for code, diff in re.findall(rf"(?m)^trial ({NUMBER}) ({NUMBER})\s*$", text)]
    results = re.findall(rf"(?m)^result ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text)
    if len(results) != 1 or len(trials) < 8:
        raise MeasureError(f"the search printed {len(results)} results and {len(trials)} trials")
    code, untrimmed, trimmed, full = map(float, results[0])
    return trials, (int(round(code)), untrimmed, trimmed, full)


def parse_drift(text):
    found = re.findall(rf"(?m)^drift ({NUMBER}) ({NUMBER})\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"the drift run printed {len(found)} results, not one")
    return tuple(map(float, found[0]))


def slope(points):
    """Least-squares slope of (x, y) points."""
    if len({x for x, _ in points}) < 2:
        raise MeasureError("a slope needs two different codes")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)


def sensitivity(zero_hz, full_hz):
    value = (full_hz - zero_hz) / FULL_SCALE_MT
    if not value > 0:
        raise MeasureError(f"+120 mT moved f_a - f_b by {full_hz - zero_hz:g} Hz, so the sensitivity has the wrong sign")
    return value


def worst_drift(trimmed_mt, others_mt):
    """The offset change with the largest magnitude, as a magnitude."""
    return max(abs(other - trimmed_mt) for other in others_mt)


def figures(trials, result, drifts):
    code, untrimmed_hz, trimmed_hz, full_hz = result
    hz_per_mt = sensitivity(trimmed_hz, full_hz)
    lsb_mt = slope(trials) / hz_per_mt
    untrimmed_mt = untrimmed_hz / hz_per_mt
    # a positive offset is corrected by the codes below zero
    reach = lsb_mt * (CODES_BELOW_ZERO if untrimmed_mt > 0 else CODES_ABOVE_ZERO)
    offset_mt = trimmed_hz / hz_per_mt
    drifted = [zero / sensitivity(zero, full) for zero, full in drifts]
    return {
        "untrimmed_mt": untrimmed_mt,
        "lsb_mt": lsb_mt,
        "untrimmed_of_range": untrimmed_mt / abs(reach),
        "offset_mt": offset_mt,
        "drift_mt": worst_drift(offset_mt, drifted),
        "trim_code": code - 128,
        "sensitivity_khz_per_mt": hz_per_mt / 1000,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    runs = {"27": float(os.environ["SIGNOFF_TEMP"]), "cold": -40.0, "hot": 85.0}
    headers = {}
    for name, temp in runs.items():
        headers[name] = folder / f"header_{name}.spice"
        headers[name].write_text(at_temperature(header, temp))

    search_deck = folder / "trim_search.sp"
    search_deck.write_text(deck("brovik trim search", headers["27"], netlist, search_control()))
    trials, result = parse_search(run(search_deck, folder / "trim_search.log"))

    drifts = []
    for name in ("cold", "hot"):
        path = folder / f"trim_{name}.sp"
        path.write_text(deck(f"brovik trim code at {runs[name]:g} C", headers[name], netlist, drift_control(result[0])))
        drifts.append(parse_drift(run(path, folder / f"trim_{name}.log")))

    for name, value in figures(trials, result, drifts).items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
