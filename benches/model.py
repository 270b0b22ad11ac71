import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

FULL_SCALE_MT = 120.0
# the amplifier run's points, (field in mT, trim code), in the order that benches/model_mop.sp steps them
MOP_POINTS = [(0, 0), (120, 0), (60, 0), (-60, 0), (-120, 0), (0, 64), (0, -64)]
# ring points at these shares of the half span, ring a above the centre where ring b is below
RING_SHARES = [-1.0, -0.5, 0.0, 0.5, 1.0]
# the ring curves reach this far past the widest control that the amplifier run gave
SPAN_MARGIN = 1.25
LEAST_SPAN_V = 0.005
MODEL_FIELDS = 49
# the tester trim's lanes, as benches/tester_tb.sv sets them
TESTER_OFFSETS = 51
NUMBER = trim.NUMBER
MeasureError = trim.MeasureError


def finite(values, what):
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{what} holds a value that is not finite: {values}")
    return values


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(map(float, row)) + [float(value)] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                share = rows[row][column] / rows[column][column]
                rows[row] = [a - share * b for a, b in zip(rows[row], rows[column])]
    return [rows[k][size] / rows[k][k] for k in range(size)]


def polyfit(xs, ys, degree):
    """Least-squares coefficients c0 .. c_degree of y = sum c_k x^k."""
    if len({float(x) for x in xs}) <= degree:
        raise MeasureError(f"a fit of degree {degree} needs {degree + 1} different points, got {len(set(xs))}")
    xs, ys = finite(xs, "the fit's x"), finite(ys, "the fit's y")
    # centred and scaled, so that the normal equations stay well conditioned
    centre = sum(xs) / len(xs)
    scale = max(abs(x - centre) for x in xs)
    us = [(x - centre) / scale for x in xs]
    normal = [[sum(u ** (i + j) for u in us) for j in range(degree + 1)] for i in range(degree + 1)]
    right = [sum(y * u ** i for u, y in zip(us, ys)) for i in range(degree + 1)]
    scaled = solve(normal, right)
    # back to powers of x
    coefficients = [0.0] * (degree + 1)
    for k, value in enumerate(scaled):
        for m in range(k + 1):
            coefficients[m] += value * math.comb(k, m) * (-centre) ** (k - m) / scale ** k
    return coefficients


def polyval(coefficients, x):
    total = 0.0
    for value in reversed(coefficients):
        total = total * x + value
    return total


def line(xs, ys):
    """(slope, offset) of the least-squares line."""
    offset, slope = polyfit(xs, ys, 1)
    return slope, offset


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("no values to pick the worst from")
    return max(values, key=abs)


def nonlinearity_pct_fs(fields, diffs):
    """Largest deviation from the least-squares line, per 120 mT of output on that line."""
    slope, offset = line(fields, diffs)
    if slope == 0:
        raise MeasureError("f_a - f_b does not move with field")
    deviation = worst([d - offset - slope * f for f, d in zip(fields, diffs)])
    return 100 * abs(deviation) / abs(slope * FULL_SCALE_MT)


def error_pct(model_hz, transistor_hz):
    if transistor_hz == 0:
        raise MeasureError("the transistors' f_a - f_b at +120 mT is zero")
    return 100 * abs(model_hz - transistor_hz) / abs(transistor_hz)


def root(coefficients, target, start):
    """x where the polynomial reaches target, by Newton's method from start."""
    x = start
    derivative = [k * value for k, value in enumerate(coefficients)][1:]
    for _ in range(60):
        slope = polyval(derivative, x)
        if slope == 0:
            break
        step = (polyval(coefficients, x) - target) / slope
        x -= step
        if abs(step) <= 1e-12 * max(abs(x), 1e-30):
            return x
    raise MeasureError(f"the amplifier's transfer does not reach {target:g} V near {start:g} A")


MOP_COLUMNS = ["field", "code", "out_cm", "out_mv", "in_cm", "in_mv", "sink_ua", "hall_na"]


def parse_mop(text):
    """The amplifier run's points as dicts of MOP_COLUMNS, checked against MOP_POINTS."""
    rows = re.findall(rf"(?m)^point ({NUMBER}(?: {NUMBER}){{{len(MOP_COLUMNS) - 1}}})\s*$", text)
    if len(rows) != len(MOP_POINTS):
        raise MeasureError(f"the amplifier run printed {len(rows)} points, not {len(MOP_POINTS)}")
    points = []
    for row, (field, code) in zip(rows, MOP_POINTS):
        values = finite(row.split(), "an amplifier point")
        if abs(values[0] - field) > 1e-6 or abs(values[1] - code) > 1e-6:
            raise MeasureError(f"the amplifier run printed field {values[0]:g} and code {values[1]:g}, "
                               f"where {field} mT and code {code} were due")
        points.append(dict(zip(MOP_COLUMNS, values)))
    return points


def fit_mop(points):
    """The model's amplifier parameters from the amplifier run."""
    fielded = [p for p in points if p["code"] == 0]
    zero = [p for p in fielded if p["field"] == 0][0]
    i_half = zero["sink_ua"] * 1e-6
    if not i_half > 0:
        raise MeasureError(f"the magfet halves carry {i_half:g} A")
    # each half's relative change per 120 mT, from the sink currents that the run measured
    shares = [p["hall_na"] * 1e-9 / (2 * p["sink_ua"] * 1e-6) for p in fielded]
    hall_share, _ = line([p["field"] / FULL_SCALE_MT for p in fielded], shares)
    if not hall_share > 0:
        raise MeasureError(f"the sink currents part by {hall_share:g} of their mean per 120 mT, not a positive share")
    hall = [2 * i_half * hall_share * p["field"] / FULL_SCALE_MT for p in fielded]
    v_in = [p["in_mv"] * 1e-3 for p in fielded]
    v_out = [p["out_mv"] * 1e-3 for p in fielded]
    gain, _ = line(v_in, v_out)
    r_div = -gain
    if not r_div > 1:
        raise MeasureError(f"the divider gain reads {r_div:g}, not above 1")
    a0, z1, z2, z3 = polyfit(hall, v_in, 3)
    if z1 == 0:
        raise MeasureError("the amplifier's input does not move with the fold current")
    # the trim step from the codes at zero field, where the signal current is code x I_LSB alone
    coded = {int(p["code"]): p["in_mv"] * 1e-3 for p in points if p["code"] != 0}
    upper, lower = max(coded), min(coded)
    i_upper = root([a0, z1, z2, z3], coded[upper], (coded[upper] - a0) / z1)
    i_lower = root([a0, z1, z2, z3], coded[lower], (coded[lower] - a0) / z1)
    v_cm = sum(p["out_cm"] for p in fielded) / len(fielded)
    span = max(abs(p["out_mv"]) * 1e-3 / 2 for p in fielded)
    return {
        "I_HALF": i_half,
        "HALL": hall_share,
        "I_OFFSET": a0 / z1,
        "I_LSB": (i_upper - i_lower) / (upper - lower),
        "Z1": z1,
        "Z2": z2,
        "Z3": z3,
        "R_DIV": r_div,
        "V_CM": v_cm,
        "V_CENTRE": v_cm,
        "V_SPAN": max(SPAN_MARGIN * span, LEAST_SPAN_V),
    }


def mop_residual_mv(points, parameters):
    """Largest difference between the model's output difference and the amplifier run's, in mV."""
    p = parameters
    errors = []
    for point in points:
        i_signal = 2 * p["I_HALF"] * p["HALL"] * point["field"] / FULL_SCALE_MT + point["code"] * p["I_LSB"]
        i_fold = i_signal + p["I_OFFSET"]
        v_in = p["Z1"] * i_fold + p["Z2"] * i_signal ** 2 + p["Z3"] * i_signal ** 3
        errors.append(-p["R_DIV"] * v_in * 1e3 - point["out_mv"])
    return abs(worst(errors))


def ring_controls(parameters):
    """The control of ring a and of ring b at each ring point, in opposite directions about the centre."""
    centre, span = parameters["V_CENTRE"], parameters["V_SPAN"]
    return [(centre + share * span, centre - share * span) for share in RING_SHARES]


def parse_curves(text):
    rows = re.findall(rf"(?m)^curve ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text)
    if len(rows) != len(RING_SHARES):
        raise MeasureError(f"the ring run printed {len(rows)} points, not {len(RING_SHARES)}")
    rows = [finite(row, "a ring point") for row in rows]
    if min(min(row[1], row[3]) for row in rows) <= 0:
        raise MeasureError("a ring point reads no frequency")
    return rows


def fit_rings(rows, parameters):
    """Cubic f(x) of each ring, x = (v - V_CENTRE) / V_SPAN, and the largest fit residual in Hz."""
    centre, span = parameters["V_CENTRE"], parameters["V_SPAN"]
    fitted, residuals = {}, []
    for ring, (v_index, f_index) in {"A": (0, 1), "B": (2, 3)}.items():
        xs = [(row[v_index] - centre) / span for row in rows]
        ys = [row[f_index] for row in rows]
        coefficients = polyfit(xs, ys, 3)
        residuals += [y - polyval(coefficients, x) for x, y in zip(xs, ys)]
        for k, value in enumerate(coefficients):
            fitted[f"F{ring}{k}"] = value
    return fitted, abs(worst(residuals))


def parse_converter(text):
    """The transistors' (f_a, f_b) at 0 and at +120 mT."""
    found = {}
    for field, fa, fb in re.findall(rf"(?m)^transistor ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text):
        if field in found:
            raise MeasureError(f"the converter run printed field {field} twice")
        found[field] = tuple(finite((fa, fb), "a converter frequency"))
    if sorted(found) != ["0", "120"]:
        raise MeasureError(f"the converter run printed fields {sorted(found)}, not 0 and 120")
    return found["0"], found["120"]


def parse_model(text):
    """(field, f_a, f_b) of the model run, at least MODEL_FIELDS fields over -120 to +120 mT."""
    rows = [finite((field, fa, fb), "a model point")
            for field, _, fa, fb in re.findall(rf"(?m)^model ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text)]
    if len(rows) < MODEL_FIELDS:
        raise MeasureError(f"the model run printed {len(rows)} fields, fewer than {MODEL_FIELDS}")
    fields = [row[0] for row in rows]
    if min(fields) > -FULL_SCALE_MT + 1e-6 or max(fields) < FULL_SCALE_MT - 1e-6:
        raise MeasureError(f"the model run covered {min(fields):g} to {max(fields):g} mT, not -120 to +120")
    if min(min(row[1], row[2]) for row in rows) <= 0:
        raise MeasureError("a model ring reads no frequency")
    return rows


def at_field(rows, field):
    matches = [row for row in rows if abs(row[0] - field) < 1e-6]
    if len(matches) != 1:
        raise MeasureError(f"the model run printed field {field} {len(matches)} times")
    return matches[0]


def svh(parameters):
    """The model's parameter overrides, one named association a line."""
    return ",\n".join(f"    .{name}({value:.12e})" for name, value in parameters.items()) + "\n"


def printed(parameters):
    """The model's parameters under names that carry their units; the bends as shares of the linear term at the
    full-scale hall current."""
    p = parameters
    i_full = 2 * p["I_HALF"] * p["HALL"]
    found = {
        "i_half_ua": p["I_HALF"] * 1e6,
        "hall_pct": p["HALL"] * 100,
        "i_offset_na": p["I_OFFSET"] * 1e9,
        "i_lsb_na": p["I_LSB"] * 1e9,
        "z1_kohm": p["Z1"] / 1e3,
        "bend2_pct": 100 * p["Z2"] * i_full / p["Z1"],
        "bend3_pct": 100 * p["Z3"] * i_full ** 2 / p["Z1"],
        "r_div": p["R_DIV"],
        "v_cm_v": p["V_CM"],
        "v_centre_v": p["V_CENTRE"],
        "v_span_mv": p["V_SPAN"] * 1e3,
    }
    for ring in "ab":
        for k in range(4):
            found[f"f{ring}{k}_khz"] = p[f"F{ring.upper()}{k}"] / 1e3
    return found


def compose(title, header, netlist, body, values=()):
    text = body.read_text().replace("$ROOT", str(ROOT))
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', *values, text]
    return "\n".join(lines)


def run_icarus(folder, name, sources, options=(), plusargs=()):
    """Compile sources into folder as name.vvp, run it there, and keep its output in name.log."""
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), *options, "-o", str(binary),
                               *[str(ROOT / source) for source in sources]],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stdout.strip()[-500:]}")
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0 or re.search(r"(?mi)^(error|fatal)", done.stdout):
        raise MeasureError(f"vvp failed: {done.stdout.strip()[-500:]}")
    return done.stdout


def icarus(folder, parameters, code=0):
    """The model's testbench in Icarus at one trim code; its printed lines."""
    folder = Path(folder).resolve()
    (folder / "model_params.svh").write_text(svh(parameters))
    return run_icarus(folder, "model_tb", ["model/brovik_model.sv", "benches/model_tb.sv"], plusargs=[f"+trim={code}"])


def parse_tester(text):
    """(offset in LSB, untrimmed code, final trim code, f_a - f_b in Hz at the final code) of every tester search."""
    rows = [finite((offset, untrimmed, code, diff), "a tester search")
            for offset, untrimmed, code, diff in re.findall(
                rf"(?m)^tester ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text)]
    if len(rows) != TESTER_OFFSETS:
        raise MeasureError(f"the tester run printed {len(rows)} searches, not {TESTER_OFFSETS}")
    return rows


def tester_residuals_mt(rows, sensitivity_hz_per_mt):
    """Each search's f_a - f_b at its final code, in millitesla."""
    if sensitivity_hz_per_mt <= 0:
        raise MeasureError(f"the model's sensitivity is {sensitivity_hz_per_mt:g} Hz/mT")
    return [row[3] / sensitivity_hz_per_mt for row in rows]


def tester(folder, parameters):
    """The tester trim on the model and the counter in Icarus, one lane an offset; its printed lines."""
    folder = Path(folder).resolve()
    # every lane sets its own offset
    lane = {name: value for name, value in parameters.items() if name != "I_OFFSET"}
    (folder / "tester_params.svh").write_text(svh(lane).rstrip("\n") + ",\n")
    return run_icarus(folder, "tester_tb", ["model/brovik_model.sv", "rtl/counter.sv", "benches/tester_tb.sv"],
                      options=[f"-DI_LSB_FIT={parameters['I_LSB']:.12e}"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    def simulate(name, values=()):
        path = folder / f"model_{name}.sp"
        path.write_text(compose(f"brovik model, {name}", header, netlist, ROOT / f"benches/model_{name}.sp", values))
        return trim.run(path, path.with_suffix(".log"))

    # one run at a time, since the sign-off runs one job a core and rusage counts elapsed time
    points = parse_mop(simulate("mop"))
    parameters = fit_mop(points)
    controls = ring_controls(parameters)
    values = [f".param va{k + 1}={a:.9g} vb{k + 1}={b:.9g}" for k, (a, b) in enumerate(controls)]
    curves, ring_residual = fit_rings(parse_curves(simulate("rings", values)), parameters)
    parameters.update(curves)
    (zero_a, zero_b), (full_a, full_b) = parse_converter(simulate("converter"))

    rows = parse_model(icarus(folder, parameters))
    fields = [row[0] for row in rows]
    diffs = [row[1] - row[2] for row in rows]
    model_full = at_field(rows, FULL_SCALE_MT)
    model_zero = at_field(rows, 0.0)
    slope, _ = line(fields, diffs)

    residuals = tester_residuals_mt(parse_tester(tester(folder, parameters)), slope)

    found = {f"model_{name}": value for name, value in printed(parameters).items()}
    found |= {
        "model_mop_residual_mv": mop_residual_mv(points, parameters),
        "model_ring_residual_hz": ring_residual,
        "model_sensitivity_khz_per_mt": slope / 1000,
        "model_d0_hz": model_zero[1] - model_zero[2],
        "model_d120_hz": model_full[1] - model_full[2],
        "transistor_d0_hz": zero_a - zero_b,
        "transistor_d120_hz": full_a - full_b,
        "nonlinearity_pct_fs": nonlinearity_pct_fs(fields, diffs),
        "error_pct": error_pct(model_full[1] - model_full[2], full_a - full_b),
        "tester_searches": len(residuals),
        "tester_residual_mt": worst(residuals),
    }
    print("# figures named model_ and tester_ are from the real-number model, transistor_ from the whole converter")
    trim.print_figures(found)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
