import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["magfet", "bias", "mop", "divider", "cmfb", "clkgen", "trim_dac", "shifter"]
PAIR = ROOT / "build/extracted/ring_pair.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TREF = 1 / 32768

GROUPS = {
    "magfet": [r"^n\.xdut\.xmag\."],
    "input_pair": [r"^n\.xdut\.xmop\.xmi[pn][a-e]\."],
    "top_fixed": [r"^n\.xdut\.xmop\.xmtf[pn][a-d]\."],
    "top_cmfb": [r"^n\.xdut\.xmop\.xmtc[pn][a-d]\."],
    "null_ladder": [r"^[nc]\.xdut\.xtrim\.", r"^n\.xdut\.xmop\.xmn[pn]\.", r"^n\.xdut\.xmop\.xms[pn][a-e]\.",
                    r"^n\.xdut\.xmop\.xrdeg\."],
    "rings": [r"^[nc]\.xdut\.xrings\."],
}
# the extracted pair numbers its devices, so a part is told by device kind and drawn length
RING_PARTS = {
    "ring_sources": ("pmos", 8e-6),
    "ring_steering": ("pmos", 1e-6),
    "ring_loads": ("nmos", 8e-6),
    "ring_caps": ("cap", None),
    "ring_reset": ("nmos", 0.5e-6),
    "ring_shifters": (None, 0.45e-6),
}


class SplitError(Exception):
    pass


def group_of(name):
    for group, patterns in GROUPS.items():
        if any(re.search(pattern, name) for pattern in patterns):
            return group
    return "else"


def ring_part(name, values):
    kind = "cap" if name.startswith("c.") else "pmos" if name.endswith("pmos") else "nmos"
    length = float(values.get("l", 0))
    for part, (part_kind, part_length) in RING_PARTS.items():
        if part_kind in (None, kind) and (part_length is None or abs(length - part_length) < 0.01 * part_length):
            return part
    return None


def header(seed, temp, mismatch):
    # the lines signoff writes for a sample of its tt corner, so the same seed draws the same devices
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if mismatch else ""
    options = tomllib.loads((ROOT / "signoff/brovik.toml").read_text())["spice"]["options"]
    sections = [("MOSlv", f"mos_tt{end}"), ("MOShv", f"mos_tt{end}"), ("RES", f"res_typ{end}"),
                ("CAP", f"cap_typ{end}"), ("HBT", f"hbt_typ{end}"), ("DIO", "dio_tt")]
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed={seed} {options}", f".temp {temp:g}",
              ".param vdd=3.3", ".param dvdd=1.2"]
    return "\n".join(lines) + "\n"


def netlist(variant):
    # only node names change and sources are added, so every device keeps the draw it has in the convert bench
    # the amplifier variant leaves the rings unpowered, since they load it with gates only
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    parts = [f".include {stdcells}"] + [f".include {ROOT / 'build/netlist' / cell}.spice" for cell in CELLS]
    parts.append(PAIR.read_text())

    top = (ROOT / "src/brovik.spice").read_text()
    wiring = "xrings outp outn hold ring_a ring_b avdd dvdd vss ring_pair"
    if wiring not in top:
        raise SplitError("src/brovik.spice no longer instances the rings as this study expects")
    supply = "0" if variant == "amplifier" else "{vdd}"
    top = top.replace(wiring, "xrings ctrl_a ctrl_b hold ring_a ring_b ring_supply dvdd vss ring_pair")
    sources = ["vctrl_a ctrl_a 0 dc 2", "vctrl_b ctrl_b 0 dc 2", f"vring_supply ring_supply 0 dc {supply}"]
    top = re.sub(r"(?m)^\.ends", "\n".join(sources) + "\n.ends", top)
    parts.append(top)

    parts.append(inlined(ROOT / "benches/lib/fixture.inc"))
    return "\n".join(parts) + "\n"


def inlined(path):
    """A bench include with its own includes, which name files beside it, written in place."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\.include (\S+)", line.strip())
        lines.append(inlined(path.parent / match.group(1)) if match else line)
    return "\n".join(lines)


def spiceinit(folder):
    osdi = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    (folder / ".spiceinit").write_text("\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n")


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          text=True, env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return done.stdout, done.stderr


def devices(folder, seed, temp, mismatch):
    """Each device that carries a mismatch draw, with its expanded parameters."""
    name = f"listing_{'sample' if mismatch else 'nominal'}"
    text = f"offset split listing\n{header(seed, temp, mismatch)}{netlist('amplifier')}.control\nlisting expand\n.endc\n.end\n"
    # listing goes to stdout and its truncation warnings to stderr, which would split the lines
    listing, _ = run(folder, name, text)
    found = {}
    for line in listing.split("\n"):
        match = re.match(r"^\s*\d+\s*:\s*([nc]\.\S+)\s+(.*)$", line)
        if match:
            values = dict(re.findall(rf"(\w+)=\s*({NUMBER})", match[2]))
            if not mismatch or {"delvto", "nsmm_rsh", "scale"} & values.keys():
                found[match[1]] = values
    if not found:
        raise SplitError(f"{name}: no devices in the expanded listing")
    return found


def nominal_alters(names, drawn, nominal):
    """alter lines that put each named device back to its nominal draw."""
    # mm_ok=0 is not used: it skips the device's draw, which shifts every later device, and leaves rhigh at +1 sigma
    lines = []
    for name in names:
        values, device = drawn[name], f"@{name}"
        if "delvto" in values:
            lines += [f"alter {device}[delvto]=0", f"alter {device}[factuo]=1",
                      f"alter {device}[w]={nominal[name]['w']}", f"alter {device}[l]={nominal[name]['l']}"]
        elif "nsmm_rsh" in values:
            lines += [f"alter {device}[{key}]=0" for key in ("nsmm_rsh", "nsmm_w", "nsmm_l")]
        elif "scale" in values:
            lines.append(f"alter {device}[scale]=1")
    return lines


def amplifier_control(alters, field):
    settle = 5e-6 + 8 * TREF
    stop = settle + 4 * TREF
    return "\n".join([
        ".control", *alters,
        "save v(xdut.outp) v(xdut.outn) v(xdut.cmfb_ctl) v(xdut.nullp) v(xdut.nulln)",
        f"stop when time = {settle}", f"tran 10n {stop}",
        "let vout = v(xdut.outp) - v(xdut.outn)", "let vcm = (v(xdut.outp) + v(xdut.outn)) / 2",
        "let vnull = v(xdut.nullp) - v(xdut.nulln)",
        f"meas tran vout_zero avg vout from={settle - TREF} to={settle}",
        f"meas tran vout_before avg vout from={settle - 2 * TREF} to={settle - TREF}",
        f"meas tran output_cm avg vcm from={settle - TREF} to={settle}",
        f"meas tran null_diff avg vnull from={settle - TREF} to={settle}",
        f"alter v.xdut.xmag.vfield dc = {field}", "resume",
        "let vout = v(xdut.outp) - v(xdut.outn)",
        f"meas tran vout_field avg vout from={stop - TREF} to={stop}",
        "print vout_zero vout_before vout_field output_cm null_diff",
        ".endc", ".end", ""])


def ring_control(alters, control_a, control_b, start, stop):
    return "\n".join([
        ".control", *alters, "save v(ring_a) v(ring_b)",
        f"alter v.xdut.vctrl_a dc = {control_a}", f"alter v.xdut.vctrl_b dc = {control_b}",
        f"tran 10n {stop}",
        "let vth = 0.6", f"let win_start = {start}", f"let win_stop = {stop}",
        f".include {ROOT / 'benches/lib/count.inc'}",
        "meas tran ta_first when v(ring_a)=$&vth rise=1 td=$&win_start",
        "meas tran ta_last when v(ring_a)=$&vth rise=$&na td=$&win_start",
        "meas tran tb_first when v(ring_b)=$&vth rise=1 td=$&win_start",
        "meas tran tb_last when v(ring_b)=$&vth rise=$&nb td=$&win_start",
        "let fa = (na - 1) / (ta_last - ta_first)", "let fb = (nb - 1) / (tb_last - tb_first)",
        "print na nb fa fb",
        ".endc", ".end", ""])


def figures(text):
    return {name: float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", text)}


def simulate(folder, name, title, body, wanted):
    """One deck; a stop at the bench reference node is retried once with a 5 ns cap."""
    text = f"{title}\n{body}"
    out, err = run(folder, name, text)
    if "Timestep too small" in out + err:
        print(f"{name}: timestep too small, run again with a 5 ns cap", flush=True)
        out, err = run(folder, f"{name}_5n", text.replace("tran 10n ", "tran 5n "))
    values = figures(out)
    if "Timestep too small" in out + err or not wanted <= values.keys() or re.search(r"(?m)^Error", out + err):
        raise SplitError(f"{name} failed, see {folder / name}.log")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seed", type=int, default=1, help="signoff's sample number at tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--ring-parts", action="store_true", help="split the ring share by device kind too")
    args = parser.parse_args()
    folder = ROOT / f"build/offset_split/sample_{args.seed}_{args.temp:g}C"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    drawn = devices(folder, args.seed, args.temp, True)
    nominal = devices(folder, args.seed, args.temp, False)
    missing = [name for name in drawn if "delvto" in drawn[name] and name not in nominal]
    if missing:
        raise SplitError(f"no nominal geometry for {missing[0]}")
    amplifier = netlist("amplifier")
    rings = netlist("rings")
    sample = header(args.seed, args.temp, True)

    # amplifier with the rings unpowered: zero field, then a field step, each averaged over a reference cycle
    field = 20
    cases = {"all": [], "none": list(drawn)}
    cases |= {group: [name for name in drawn if group_of(name) != group] for group in list(GROUPS)[:-1] + ["else"]}
    shares = {}
    for case, off in cases.items():
        values = simulate(folder, f"amplifier_{case}", f"offset split amplifier {case}",
                          sample + amplifier + amplifier_control(nominal_alters(off, drawn, nominal), field),
                          {"vout_zero", "vout_field", "output_cm"})
        volt_per_mt = (values["vout_zero"] - values["vout_field"]) / field
        shares[case] = dict(values, volt_per_mt=volt_per_mt, offset_mt=-values["vout_zero"] / volt_per_mt,
                            settle_mt=(values["vout_before"] - values["vout_zero"]) / volt_per_mt)
        print(f"amplifier {case}: {shares[case]['offset_mt']:+.3f} mT", flush=True)

    # rings alone on ideal controls at the sample's output common mode, then the tuning for hertz to millitesla
    control = shares["all"]["output_cm"]
    start, stop = 100e-6, 300e-6
    not_rings = [name for name in drawn if group_of(name) != "rings"]
    # the nominal pair shows the systematic part that the drawn core leaves
    ring_cases = {"rings": not_rings, "ring_nominal": list(drawn)}
    if args.ring_parts:
        parts = {name: ring_part(name, nominal[name]) for name in drawn if group_of(name) == "rings"}
        for part in RING_PARTS:
            if part not in parts.values():
                raise SplitError(f"no device of the extracted pair falls in {part}")
            ring_cases[part] = [name for name in drawn if parts.get(name) != part]
    ring_hz = {}
    for case, off in ring_cases.items():
        values = simulate(folder, f"ring_{case}", f"offset split rings {case}",
                          sample + rings + ring_control(nominal_alters(off, drawn, nominal), control, control, start, stop),
                          {"fa", "fb", "na", "nb"})
        if min(values["na"], values["nb"]) < 101:
            raise SplitError(f"ring_{case}: fewer than 100 ring periods in the window")
        ring_hz[case] = values["fa"] - values["fb"]
    step = 0.01
    values = simulate(folder, "ring_tuning", "offset split ring tuning",
                      sample + rings + ring_control(nominal_alters(list(drawn), drawn, nominal), control - step,
                                                    control + step, start, stop), {"fa", "fb"})
    tuning = (values["fa"] - values["fb"]) / (2 * step)
    sensitivity = tuning * shares["all"]["volt_per_mt"]

    rows = [(group, shares[group]["offset_mt"]) for group in list(GROUPS)[:-1] + ["else"]]
    rows += [(case, hz / sensitivity) for case, hz in ring_hz.items()]
    lines = [f"Sample {args.seed} at tt, {args.temp:g} C, extracted ring pair and schematic blocks, from {folder.relative_to(ROOT)}", "",
             "| Source | Offset (mT) |", "|---|---|"]
    lines += [f"| {name} | {value:+.3f} |" for name, value in rows]
    total = sum(value for name, value in rows if not name.startswith("ring_"))
    lines += ["", f"Sum of the shares: {total:+.3f} mT. Amplifier with every source at once: "
              f"{shares['all']['offset_mt']:+.3f} mT, with none: {shares['none']['offset_mt']:+.3f} mT.",
              f"Systematic part, no mismatch anywhere: amplifier {shares['none']['offset_mt']:+.3f} mT, "
              f"rings {ring_hz['ring_nominal'] / sensitivity:+.3f} mT.",
              f"Sensitivity for the ring share: {sensitivity / 1000:.4f} kHz/mT (ring tuning {tuning / 1e6:.4f} MHz/V "
              f"times {1000 * shares['all']['volt_per_mt']:.4f} mV/mT), rings at {control:.4f} V.",
              f"Largest change of the zero-field output over the last settling cycle: "
              f"{max(abs(share['settle_mt']) for share in shares.values()):.4f} mT."]
    (folder / "split.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (SplitError, KeyError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
