"""Capacitance between the two rings of an extracted ring_pair netlist (argument or $SIGNOFF_NETLIST)."""
import os
import re
import sys
from collections import defaultdict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")
CONTROL = {"a": "outp", "b": "outn"}


class BadNetlist(Exception):
    pass


def value(word):
    match = NUMBER.match(word.lower())
    if not match:
        raise BadNetlist(f"capacitance {word!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def lines(text):
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def capacitors(text):
    found = []
    for line in lines(text):
        words = line.lower().split()
        if not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise BadNetlist(f"capacitor line {line!r} has no value")
        found.append((words[1], words[2], value(words[3])))
    return found


def ring(net):
    """'a' or 'b' for a net of one ring (its instance path or its own name ends in _a or _b)."""
    match = re.match(r"^x\w*?_([ab])_", net) or re.search(r"_([ab])$", net)
    return match[1] if match else None


def twin(net):
    other = {"a": "b", "b": "a"}[ring(net)]
    if re.match(r"^x\w*?_[ab]_", net):
        return re.sub(r"^(x\w*?_)[ab]_", rf"\g<1>{other}_", net, count=1)
    return net[:-1] + other


def measure(text):
    caps = capacitors(text)
    if not caps:
        raise BadNetlist("the netlist holds no capacitor")
    between = defaultdict(float)
    total = defaultdict(float)
    for one, two, farad in caps:
        total[one] += farad
        total[two] += farad
        between[tuple(sorted((one, two)))] += farad
    nets = set(total)
    if not any(ring(net) == "a" for net in nets) or not any(ring(net) == "b" for net in nets):
        raise BadNetlist("no net of ring A or of ring B was found")

    coupling, worst = 0.0, None
    control = 0.0
    for (one, two), farad in between.items():
        rings = {ring(one), ring(two)}
        if rings == {"a", "b"} and farad > coupling:
            coupling, worst = farad, (one, two)
        for side, line in CONTROL.items():
            other = {"a": "b", "b": "a"}[side]
            if line in (one, two) and ring(two if one == line else one) == other:
                control = max(control, farad)
    mismatch = max((abs(total[net] - total.get(twin(net), 0.0)) for net in nets if ring(net) == "a"), default=0.0)
    return coupling * 1e15, worst, control * 1e15, mismatch * 1e15


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    try:
        text = open(path).read()
        coupling, worst, control, mismatch = measure(text)
    except (OSError, BadNetlist) as error:
        print(f"Error: {path or 'no netlist given'}: {error}", file=sys.stderr)
        return 1
    if worst:
        print(f"* largest between {worst[0]} and {worst[1]}")
    print(f"coupling_ff = {coupling:.6g}")
    print(f"control_coupling_ff = {control:.6g}")
    print(f"mismatch_ff = {mismatch:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
