import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

# each bench with its sources and the counts that it must print, one line each
BENCHES = {
    "counter_tb": (["rtl/counter.sv", "model/brovik_model.sv", "benches/counter_tb.sv"], ["checks", "failures"]),
    "counter_reset_tb": (["rtl/counter.sv", "benches/counter_reset_tb.sv"], ["checks", "failures", "unknown_outputs"]),
}


class BenchError(Exception):
    pass


def count(text, name):
    """The whole number of the one line 'name = N'."""
    values = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", text)
    if len(values) != 1:
        raise BenchError(f"the bench printed {len(values)} '{name} =' lines, not one")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def fail_lines(text):
    return re.findall(r"(?m)^fail:.*$", text)


def parse(text, names):
    """The counts named and the failed checks' lines; a bench that checked nothing, or whose failures
    do not match its fail lines, has not run as it should."""
    found = {name: count(text, name) for name in names}
    fails = fail_lines(text)
    if "checks" in found and found["checks"] == 0:
        raise BenchError("the bench made no checks")
    if "failures" in found and found["failures"] != len(fails):
        raise BenchError(f"the bench counted {found['failures']} failures and printed {len(fails)} fail lines")
    return found, fails


def simulate(folder, name, sources):
    """Compile and run one bench in folder; its printed text."""
    try:
        return model.run_icarus(folder, name, sources, options=["-I", str(ROOT / "benches")])
    except model.MeasureError as error:
        raise BenchError(f"{name}: {error}") from error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/counter")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # one simulation at a time
    totals = {}
    for name, (sources, names) in BENCHES.items():
        found, fails = parse(simulate(folder, name, sources), names)
        for line in fails:
            print(line)
        for count_name, value in found.items():
            totals[count_name] = totals.get(count_name, 0) + value
    print("# failures and checks of both benches; unknown_outputs are the output bits left x or z by reset")
    for name, value in totals.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
