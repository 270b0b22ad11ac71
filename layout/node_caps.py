"""Extracted capacitance of every ring node of ring A beside its counterpart in ring B."""
import sys
from collections import defaultdict

from coupling import BadNetlist, capacitors

# ring instances and the ring_pair nets on each ring's out and vctrl ports
RINGS = {"a": "xring_a_", "b": "xring_b_"}
PORTS = [("osc_a", "osc_b"), ("outp", "outn")]


def totals(text):
    caps = capacitors(text)
    if not caps:
        raise BadNetlist("the netlist holds no capacitor")
    total = defaultdict(float)
    for one, two, farad in caps:
        if one == two:
            continue
        total[one] += farad
        total[two] += farad
    return total


def inner_nodes(nets, side):
    """Ring-level nets inside one ring instance; a further x level is a stage's own net."""
    prefix = RINGS[side]
    return {net[len(prefix):] for net in nets if net.startswith(prefix) and not net[len(prefix):].startswith("x")}


def pairs(total):
    nets = set(total)
    found = []
    for net_a, net_b in PORTS:
        for net, twin in ((net_a, net_b), (net_b, net_a)):
            if net not in nets:
                raise BadNetlist(f"ring node {net} carries no capacitor" +
                                 (f" but its counterpart {twin} does" if twin in nets else ""))
    inner_a, inner_b = inner_nodes(nets, "a"), inner_nodes(nets, "b")
    if not inner_a and not inner_b:
        raise BadNetlist("no stage output of either ring was found")
    for name in sorted(inner_a ^ inner_b):
        side, other = ("a", "b") if name in inner_a else ("b", "a")
        raise BadNetlist(f"ring node {RINGS[side]}{name} has no counterpart {RINGS[other]}{name}")

    found.append(PORTS[0])
    found += [(RINGS["a"] + name, RINGS["b"] + name) for name in sorted(inner_a)]
    found += PORTS[1:]
    return found


def table(total):
    rows = []
    for net_a, net_b in pairs(total):
        value_a, value_b = total[net_a] * 1e15, total[net_b] * 1e15
        mean = (value_a + value_b) / 2
        if mean <= 0:
            raise BadNetlist(f"{net_a} and {net_b} carry no positive capacitance")
        rows.append((net_a, net_b, value_a, value_b, value_a - value_b, 100 * (value_a - value_b) / mean))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: node_caps.py EXTRACTED_NETLIST", file=sys.stderr)
        return 1
    path = argv[1]
    try:
        with open(path) as handle:
            rows = table(totals(handle.read()))
    except (OSError, BadNetlist) as error:
        print(f"Error: {path}: {error}", file=sys.stderr)
        return 1

    # percent of the mean of the pair, so a swapped pair reads the same size with the opposite sign
    print(f"* total capacitance of each ring node, {path}")
    print("| ring A net | ring B net | A (fF) | B (fF) | A - B (fF) | A - B (%) |")
    print("|---|---|---:|---:|---:|---:|")
    for net_a, net_b, value_a, value_b, difference, percent in rows:
        print(f"| {net_a} | {net_b} | {value_a:.3f} | {value_b:.3f} | {difference:+.3f} | {percent:+.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
