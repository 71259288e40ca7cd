"""The mixer's wiring at the kit's three sets of via and sheet values, for the sizing script.

Reads the matched paths and net capacitances of the own extraction's report (make pex) and the coupling between the
quad's collectors from its netlist, and writes blocks/gilbert/wiring.json, which is committed.
"""

import argparse
import json
import re
import sys
from pathlib import Path

BLOCK = Path(__file__).resolve().parent
ROOT = BLOCK.parents[1]
REPORT = ROOT / "build" / "pex" / "gilbert.rpt"
NETLIST = ROOT / "build" / "pex" / "gilbert.spice"
OUT = BLOCK / "wiring.json"
GENERATOR = "blocks/gilbert/wiring.py"
STYLES = ("nominal", "high", "low")
SIDES = ("P", "N")
# the paths in series with R_E, and with R_L between its two halves and on to the quad
EMITTER = ("RF pair emitters to R_E",)
LOAD = ("load joint", "load to the quad collectors")
COLLECTORS = ("out_p", "out_n")
OUTPUTS = ("IFP", "IFN")
FIGURES = ("emitter", "load", "collector", "output")
TOLERANCE = 0.10


class WiringError(Exception):
    """A report or netlist that lacks a figure the sizing needs, or cannot be read."""


def _section(text, title):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == title and index + 1 < len(lines) and set(lines[index + 1].strip()) == {"-"}:
            body = []
            for row in lines[index + 2:]:
                if not row.strip():
                    break
                body.append(row)
            return body
    raise WiringError(f"the report has no section {title!r}")


def matched_paths(text):
    """{path name with its side: {style: ohms}} from the report's matched paths."""
    rows = _section(text, "Matched paths (ohm)")
    if not rows or rows[0].split()[-3:] != ["nominal", "high-R", "low-R"]:
        raise WiringError("the matched paths have no header naming nominal, high-R and low-R")
    paths = {}
    for row in rows[1:]:
        match = re.match(r"^(.+?)\s+(\S+)\s+(\S+)\s+(\S+)$", row)
        try:
            paths[match[1].strip()] = dict(zip(STYLES, (float(match[number]) for number in (2, 3, 4))))
        except (TypeError, ValueError):
            raise WiringError(f"cannot read the matched path {row.strip()!r}") from None
    return paths


def net_capacitance(text):
    """{net: fF} of the own netlist, from the report's net capacitance; the table ends where its sentences begin."""
    rows = _section(text, "Net capacitance (fF)")
    found = {}
    for row in rows[1:]:
        fields = row.split()
        if len(fields) != 6:
            break
        try:
            found[fields[0]] = float(fields[1])
        except (IndexError, ValueError):
            raise WiringError(f"cannot read the net capacitance {row.strip()!r}") from None
    return found


def coupling(netlist, first, second):
    """The capacitance between two nets of a netlist, in farads."""
    total = 0.0
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise WiringError(f"cannot read the capacitor {line.strip()!r}")
        if {fields[1], fields[2]} == {first, second}:
            try:
                total += float(fields[3])
            except ValueError:
                raise WiringError(f"cannot read the capacitor {line.strip()!r}") from None
    return total


def _mean(paths, names, style):
    values = []
    for side in SIDES:
        missing = [name for name in names if f"{name}, {side}" not in paths]
        if missing:
            raise WiringError(f"the report has no matched path {missing[0]!r}, {side}")
        values.append(sum(paths[f"{name}, {side}"][style] for name in names))
    return sum(values) / len(values)


def _node(capacitance, netlist, nets):
    """A differential node's wiring capacitance: the mean of its two nets, and their coupling once more."""
    missing = [net for net in nets if net not in capacitance]
    if missing:
        raise WiringError(f"the report has no net capacitance of {missing[0]}")
    between = coupling(netlist, *nets)
    if between <= 0.0:
        raise WiringError(f"the netlist has no capacitance between {nets[0]} and {nets[1]}")
    return sum(capacitance[net] for net in nets) / len(nets) * 1e-15 + between


def wiring(report, netlist):
    """{style: {"emitter": ohms, "load": ohms, "collector": farads, "output": farads}}: a side's emitter path in series
    with R_E, its load path, and the wiring capacitance of each quad collector and of each IF pin."""
    paths = matched_paths(report)
    capacitance = net_capacitance(report)
    collector = _node(capacitance, netlist, COLLECTORS)
    output = _node(capacitance, netlist, OUTPUTS)
    return {style: {"emitter": round(_mean(paths, EMITTER, style), 4), "load": round(_mean(paths, LOAD, style), 4),
                    "collector": float(f"{collector:.4g}"), "output": float(f"{output:.4g}")} for style in STYLES}


def differences(committed, fresh, tolerance=TOLERANCE):
    """Each figure of the committed wiring that lies more than the tolerance from the fresh one, as a sentence."""
    found = []
    for style in STYLES:
        for name in FIGURES:
            try:
                old, new = float(committed[style][name]), float(fresh[style][name])
            except (KeyError, TypeError, ValueError):
                found.append(f"{style} {name}: missing or unreadable")
                continue
            if abs(old - new) > tolerance * abs(new):
                found.append(f"{style} {name}: committed {old:.4g}, extracted {new:.4g}")
    return found


def load(path=OUT):
    """The committed wiring: {style: {figure: value}}."""
    try:
        text = json.loads(Path(path).read_text())
        return {style: {name: float(text[style][name]) for name in FIGURES} for style in STYLES}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WiringError(f"{path}: cannot read the wiring ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--check", action="store_true",
                        help=f"write nothing; fail when the committed wiring is more than {TOLERANCE:.0%} off the extraction")
    arguments = parser.parse_args(argv)
    try:
        fresh = wiring(arguments.report.read_text(), arguments.netlist.read_text())
        if arguments.check:
            found = differences(load(arguments.out), fresh)
            if found:
                print(f"wiring: {arguments.out} is stale; make wiring, then make sizing:", file=sys.stderr)
                for line in found:
                    print(f"  {line}", file=sys.stderr)
                return 1
            return 0
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    source = f"generated by {GENERATOR} from {arguments.report.name} and {arguments.netlist.name}; do not edit"
    arguments.out.write_text(json.dumps({"generator": source} | fresh, indent=1) + "\n")
    print(json.dumps(fresh, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
