import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UPPER_LEVELS = ["src/brovik.spice"]
FULL_SCALE_MT = 120.0
CODES_BELOW_ZERO = 128
CODES_ABOVE_ZERO = 127
# step cap of the second try of a transient that stopped with 'timestep too small'
CAP = "5n"
# a 1 mT step at the final code must move f_a - f_b by a share of the sensitivity between these two
FOLLOW_LOW = 0.8
FOLLOW_HIGH = 1.2
# the final code's difference must lie this close to the line through the other trials, in LSB
LINE_LSB = 0.3
# two locked rings timed over their own edges in one window read a few tenths of a hertz apart
LOCKED_HZ = 1.0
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
              f".include {ROOT / 'benches/lib/window.inc'}", "let step_settle = 20u", *control,
              "rusage traniter tranpoints accept rejected trantime", ".endc", ".end", ""]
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


def capped(text):
    """The deck with its transient's step capped at CAP, in place of any cap of its own."""
    text, found = re.subn(r"(?m)^tran 10n (\S+)(?: 0 \S+)?$", rf"tran 10n \1 0 {CAP}", text)
    if found != 1:
        raise MeasureError(f"the deck holds {found} 'tran 10n STOP' lines, not one")
    return text


def ngspice(path, log):
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    log.write_text(done.stdout)
    errors = [line for line in done.stdout.split("\n")
              if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 and not errors:
        errors = [f"exit code {done.returncode}"]
    return done.stdout, errors


def run(path, log):
    """ngspice on the deck; a run that stops with 'timestep too small' is run once more from the start
    with the step capped, and that run must finish clean."""
    text, errors = ngspice(path, log)
    stopped = [line.strip() for line in errors if "Timestep too small" in line]
    if stopped:
        # the sign-off reads anything on stderr as a failed run, so the second try is recorded in its deck
        first = path.read_text()
        path = path.with_name(path.stem + "_capped.sp")
        log = log.with_name(log.stem + "_capped.log")
        title, rest = first.split("\n", 1)
        path.write_text(f"{title}\n* second try with a {CAP} step cap, the first stopped: {stopped[0]}\n{capped(rest)}")
        text, errors = ngspice(path, log)
    if errors:
        raise MeasureError(f"ngspice failed on {path.name}: {errors[0]}; see {log}")
    return text


def parse_search(text):
    """(trials as (offset-binary code, hertz), (final code, untrimmed hertz, trimmed hertz, hertz at +120 mT),
    hertz at +1 mT at the final code)."""
    trials = [(int(round(float(code))), float(diff))
              for code, diff in re.findall(rf"(?m)^trial ({NUMBER}) ({NUMBER})\s*$", text)]
    results = re.findall(rf"(?m)^result ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text)
    follows = re.findall(rf"(?m)^follow ({NUMBER})\s*$", text)
    if len(results) != 1 or len(trials) < 8 or len(follows) != 1:
        raise MeasureError(f"the search printed {len(results)} results, {len(trials)} trials and {len(follows)} follows")
    code, untrimmed, trimmed, full = map(float, results[0])
    return trials, (int(round(code)), untrimmed, trimmed, full), float(follows[0])


def follow_ratio(result, follow_hz):
    """The move of f_a - f_b for a 1 mT step at the final code, in units of the sensitivity."""
    _, _, trimmed_hz, full_hz = result
    return (follow_hz - trimmed_hz) / sensitivity(trimmed_hz, full_hz)


def line_distance(trials, code, diff_hz):
    """The difference diff_hz at code less the least-squares line through the trials at other codes, in LSB
    (the line's slope)."""
    # the final code's own trial is left out of the fit, so that the point under judgement cannot pull the line
    own = [diff for trial, diff in trials if trial == code]
    if own != [diff_hz]:
        raise MeasureError(f"the trials hold {len(own)} differences at code {code - 128}, not one of {diff_hz:g} Hz")
    hz_per_code, intercept = line([(trial, diff) for trial, diff in trials if trial != code])
    if not hz_per_code > 0:
        raise MeasureError(f"the line through the trials falls by {-hz_per_code:g} Hz a code, so the trim has the wrong sign")
    return (diff_hz - intercept - hz_per_code * code) / hz_per_code


def check_unlocked(trials, result, follow_hz):
    """A pair held together reads zero, moves by other than the sensitivity for a 1 mT field step at its final code,
    or reads off the line of the other trials there. Returns the step's share of the sensitivity and the distance
    from the line in LSB."""
    locked = [code - 128 for code, diff in trials if abs(diff) < LOCKED_HZ]
    if locked:
        raise MeasureError(f"f_a - f_b read within {LOCKED_HZ:g} Hz of zero at code {locked[0]}, so the rings were locked")
    code, _, trimmed_hz, full_hz = result
    ratio = follow_ratio(result, follow_hz)
    distance = line_distance(trials, code, trimmed_hz)
    faults = []
    if not FOLLOW_LOW <= ratio <= FOLLOW_HIGH:
        faults.append(f"a 1 mT step moved f_a - f_b by {follow_hz - trimmed_hz:g} Hz against "
                      f"{sensitivity(trimmed_hz, full_hz):g} Hz/mT, {ratio:.3g} of the sensitivity and outside "
                      f"{FOLLOW_LOW:g} to {FOLLOW_HIGH:g}")
    if not abs(distance) <= LINE_LSB:
        faults.append(f"f_a - f_b read {trimmed_hz:g} Hz at code {code - 128}, {distance:+.3g} LSB from the line "
                      f"through the other trials and beyond {LINE_LSB:g} LSB")
    if faults:
        raise MeasureError("; ".join(faults) + ", so the rings were pulled together at the final code")
    return ratio, distance


def parse_drift(text):
    found = re.findall(rf"(?m)^drift ({NUMBER}) ({NUMBER})\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"the drift run printed {len(found)} results, not one")
    return tuple(map(float, found[0]))


def line(points):
    """Least-squares slope and intercept of (x, y) points."""
    if len({x for x, _ in points}) < 2:
        raise MeasureError("a line needs two different codes")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    value = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    return value, mean_y - value * mean_x


def slope(points):
    return line(points)[0]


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


def print_figures(found):
    """Each figure as 'name = value' for the sign-off; a value that is not finite fails the run."""
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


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
    trials, result, follow_hz = parse_search(run(search_deck, folder / "trim_search.log"))
    ratio, distance = check_unlocked(trials, result, follow_hz)

    # one transient at a time, since the sign-off runs one job a core and rusage counts elapsed time
    texts = []
    for name in ("cold", "hot"):
        path = folder / f"trim_{name}.sp"
        path.write_text(deck(f"brovik trim code at {runs[name]:g} C", headers[name], netlist, drift_control(result[0])))
        texts.append(run(path, path.with_suffix(".log")))
    drifts = [parse_drift(text) for text in texts]

    print_figures(figures(trials, result, drifts) | {"follow_ratio": ratio, "line_distance_lsb": distance})


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
