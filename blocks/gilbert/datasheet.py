"""Writes the mixer's datasheet, doc/gilbert_datasheet.rst, and its figures from what `signoff run`,
`make check-schematic` and `make mc N=300` left in build/. It runs none of them."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import shlex
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import run_record

ROOT = Path(__file__).resolve().parents[2]
LIMITS = "signoff/gilbert.limits.toml"
CONFIG = "signoff/gilbert.toml"
OUT = "doc/gilbert_datasheet.rst"
GAIN_POINTS = 40
GAIN_STEP_HZ = 50e6
EDGE_UM = 3.0

# The layout picture of doc/gilbert_layout.rst and the commit whose layout it shows; the datasheet takes it only
# while the layout's sources, as the Makefile lists them, are unchanged from that commit to the signoff run's.
PICTURE = "doc/gilbert_layout.png"
PICTURE_COMMIT = "23cd235"
LAYOUT_SOURCES = ["blocks/gilbert/layout.py", "blocks/gilbert/sizes_file.py", "blocks/gilbert/sizes.json",
                  "himpl/*.py", "himpl/devices/*.py"]

PINS = {
    "VCC": ("supply", "3.3 V"),
    "VSS": ("supply", "ground and substrate"),
    "RFP": ("in", "RF, AC-coupled on chip, 50 Ω rppd to VSS"),
    "RFN": ("in", "RF, as RFP"),
    "LOP": ("in", "LO, AC-coupled on chip, 50 Ω rppd to VSS"),
    "LON": ("in", "LO, as LOP"),
    "IFP": ("out", "IF, through the IF low-pass, into 2 kΩ across IFP and IFN and 0.1 pF to VSS"),
    "IFN": ("out", "IF, as IFP"),
}

LABELS = {"supply_current": "supply current", "vce_max": "largest V_CE", "conversion_gain": "gain",
          "if_bandwidth": "IF bandwidth", "offset": "offset", "lo_isolation": "LO isolation"}


class DatasheetError(Exception):
    """An input that is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float
    high: float
    unit: str
    samples: int
    statistic: str
    corners: tuple
    about: str

    def margin(self, value):
        return min(value - self.low, self.high - value)

    def limit(self, unit=True):
        unit = f" {self.unit}" if unit and self.unit else ""
        if self.low > -math.inf and self.high < math.inf:
            return f"±{self.high:g}{unit}" if self.low == -self.high else f"{self.low:g} to {self.high:g}{unit}"
        return f"≥ {self.low:g}{unit}" if self.low > -math.inf else f"≤ {self.high:g}{unit}"


@dataclass(frozen=True)
class Run:
    name: str
    folder: Path
    command: str
    commit: str
    changes: tuple
    exit: int
    started: datetime.datetime
    ended: datetime.datetime

    def tree(self):
        if not self.changes:
            return f"``{self.commit[:7]}``"
        return f"``{self.commit[:7]}`` with local changes to {', '.join(change[3:] for change in self.changes)}"

    def stamp(self):
        return f"{self.command}, commit {self.commit[:7]}{' with local changes' if self.changes else ''}"


def load_rows(path):
    """The corners and binding rows of the limits file, and the names of its stretch rows."""
    try:
        text = tomllib.loads(Path(path).read_text())
        corners = tuple(corner["name"] for corner in text["corner"])
        entries = text["spec"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: cannot read its corners and rows ({error})") from None
    rows, stretch = [], []
    for entry in entries:
        if entry.get("stretch"):
            stretch.append((entry["name"], entry.get("about", entry["name"])))
            continue
        try:
            bench, figure = entry["figure"].split(".")
            row = Row(entry["name"], bench, figure, float(entry.get("min", -math.inf)), float(entry.get("max", math.inf)),
                      entry.get("unit", ""), int(entry.get("samples", 0)), entry.get("statistic", "worst"),
                      tuple(entry.get("corners", corners)), entry.get("about", entry["name"]))
        except (KeyError, ValueError, TypeError, AttributeError) as error:
            raise DatasheetError(f"{path}: cannot read the row {entry.get('name')!r} ({error})") from None
        if row.statistic not in ("worst", "3sigma"):
            raise DatasheetError(f"{path}: the row {row.name} takes the statistic {row.statistic!r}, which the datasheet does not read")
        rows.append(row)
    return corners, rows, stretch


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_values(path, netlist):
    """{row: [(where, value)]} of a spec/values.csv, each line from the named netlist."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    found = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")
    for count, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise DatasheetError(f"{path}, line {count}: {len(line)} fields, not 5")
        name, where, value, _, kind = line
        if kind != netlist:
            raise DatasheetError(f"{path}, line {count}: from the {kind} netlist, not the {netlist}")
        found.setdefault(name, []).append((where, number(value, f"{path}, line {count}")))
    return found


def figures(row, values, source):
    """{corner: value, or (low, high) of a three-sigma row} of one row; every corner and sample must be there once."""
    if row.name not in values:
        raise DatasheetError(f"{source} has no row {row.name}")
    by_place = {}
    for where, value in values[row.name]:
        by_place.setdefault(where, []).append(value)
    expected = {}
    for corner in row.corners:
        if row.statistic == "3sigma":
            expected[f"{corner}, 3sigma of {row.samples} samples"] = (corner, 2)
        elif row.samples:
            expected.update({f"{corner} sample {sample}": (corner, 1) for sample in range(1, row.samples + 1)})
        else:
            expected[corner] = (corner, 1)
    odd = sorted(set(by_place) - set(expected))
    if odd:
        raise DatasheetError(f"{source}: {row.name} has values at {', '.join(odd[:3])}, which the row does not name")
    found = {}
    for where, (corner, count) in expected.items():
        if where not in by_place:
            raise DatasheetError(f"{source}: {row.name} has no value at {where}")
        if len(by_place[where]) != count:
            raise DatasheetError(f"{source}: {row.name} has {len(by_place[where])} values at {where}, not {count}")
        found.setdefault(corner, []).extend(by_place[where])
    if row.statistic == "3sigma":
        return {corner: tuple(sorted(pair)) for corner, pair in found.items()}
    return {corner: min(numbers, key=row.margin) for corner, numbers in found.items()}


def worst(row, by_corner):
    numbers = [value for entry in by_corner.values() for value in (entry if isinstance(entry, tuple) else [entry])]
    return min(numbers, key=row.margin)


def read_table(path):
    """{row's words: (worst, status)} of a spec/table.md."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise DatasheetError(f"{path}: the header is not signoff's")
    found = {}
    for count, line in enumerate(lines[2:], start=3):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}, line {count}: {len(cells)} cells, not 8")
        found[cells[0]] = (cells[2], cells[7])
    return found


def held_to_table(row, by_corner, table, source):
    """The row's status in table.md, whose worst must be the one that values.csv gives."""
    if row.about not in table:
        raise DatasheetError(f"{source}/table.md has no row {row.name}")
    printed, status = table[row.about]
    if printed != f"{worst(row, by_corner):.5g}":
        raise DatasheetError(f"{source}: {row.name} is {printed} at worst in table.md and {worst(row, by_corner):.5g} in values.csv")
    return status


def read_gain(path):
    """[(IF in GHz, gain in dB)] from the lines 'if_gain HZ DB' of one ifbw run."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    points = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("if_gain"):
            fields = line.split()
            if len(fields) != 3:
                raise DatasheetError(f"{path}: cannot read {line.strip()!r}")
            points.append((number(fields[1], path) / 1e9, number(fields[2], path)))
    frequencies = [round(frequency * 1e9 / GAIN_STEP_HZ) for frequency, _ in points]
    if frequencies != list(range(1, GAIN_POINTS + 1)):
        raise DatasheetError(f"{path}: {len(points)} gain points, not the bench's {GAIN_POINTS} from 50 MHz to 2 GHz")
    return points


def read_samples(path, corners, samples):
    """{corner: [(offset_mv or None, iso_db or None)]} of make mc's build/mc/lo.csv, every sample of every corner."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["corner", "sample", "offset_mv", "iso_db"]:
        raise DatasheetError(f"{path}: the header is not corner,sample,offset_mv,iso_db")
    found = {}
    for count, line in enumerate(lines[1:], start=2):
        if len(line) != 4 or not line[1].isdigit():
            raise DatasheetError(f"{path}, line {count}: cannot read {','.join(line)!r}")
        corner, sample, *values = line
        where = f"{path}, line {count}"
        found.setdefault(corner, {})[int(sample)] = tuple(number(value, where) if value else None for value in values)
    for corner in corners:
        if sorted(found.get(corner, {})) != list(range(1, samples + 1)):
            raise DatasheetError(f"{path}: {corner} has {len(found.get(corner, {}))} samples, not samples 1 to {samples}")
    odd = sorted(set(found) - set(corners))
    if odd:
        raise DatasheetError(f"{path}: samples at {', '.join(odd)}, which the limits do not name")
    return {corner: [found[corner][sample] for sample in range(1, samples + 1)] for corner in corners}


def spread(entries):
    """Offset mean ± 3σ and the worst isolation of a corner's samples, and how many samples printed no figure."""
    offsets = [offset for offset, _ in entries if offset is not None]
    isolations = [isolation for _, isolation in entries if isolation is not None]
    if len(offsets) < 2 or not isolations:
        raise DatasheetError("fewer than two samples of a corner printed their figures")
    mean, sigma = statistics.fmean(offsets), statistics.stdev(offsets)
    silent = sum(offset is None or isolation is None for offset, isolation in entries)
    return (mean - 3 * sigma, mean + 3 * sigma), min(isolations), silent


def record(name, folder, path, exits, how):
    """The run that a record names, and the record's other fields."""
    try:
        found = run_record.read(path)
    except run_record.RecordError as error:
        raise DatasheetError(f"{error}; run {how}") from None
    if found["exit"] not in exits:
        raise DatasheetError(f"{path}: {' '.join(found['command'])} ended with code {found['exit']}")
    return Run(name, Path(folder), shlex.join(found["command"]), found["commit"], tuple(found["changes"]), found["exit"],
               found["started"], found["ended"]), found


def written_by(run, *paths):
    """Each file must have been written while the recorded run ran, or it is not that run's."""
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"{path} does not exist")
        written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
        if not run.started <= written <= run.ended:
            raise DatasheetError(f"{path} was written at {written:%Y-%m-%d %H:%M:%S} UTC, outside the {run.name} run "
                                 f"recorded from {run.started:%H:%M:%S} to {run.ended:%H:%M:%S}; run it again")


def git(*arguments):
    run = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if run.returncode:
        raise DatasheetError(f"git {' '.join(arguments)}: {run.stderr.strip()}")
    return run.stdout


def signoff_netlist(run, inputs):
    """The netlist that a signoff run judged: its configuration's `own`, at the run's commit, or the -D given."""
    if any(change[3:] == CONFIG for change in run.changes):
        raise DatasheetError(f"{CONFIG} had local changes when signoff ran, so its netlist is not known")
    variables = tomllib.loads(git("show", f"{run.commit}:{CONFIG}")).get("vars", {})
    words = shlex.split(run.command)
    for index, word in enumerate(words):
        if word == "-D" and index + 1 < len(words) and "=" in words[index + 1]:
            key, value = words[index + 1].split("=", 1)
            variables[key] = value
    own = variables.get("own", "")
    if own and own not in inputs:
        raise DatasheetError(f"the signoff run's report.json does not list {own} among the files it judged")
    return f"own extracted, {own}" if own else "Magic's RC netlist"


def read_report(path):
    """signoff's report.json: its verdict, and the files it judged with their SHA-256."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        verdict, inputs = report["verdict"], report["inputs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if verdict not in ("PASS", "OPEN", "FAIL", "PARTIAL") or not isinstance(inputs, dict):
        raise DatasheetError(f"{path} gives no verdict or no inputs")
    return f"SIGNOFF {verdict}", inputs


def judged(inputs, build, *names):
    """Each built file must be the one that the signoff run judged."""
    for name in names:
        path = Path(build) / name
        if not path.is_file():
            raise DatasheetError(f"{path} does not exist")
        if inputs.get(f"build/{name}") != hashlib.sha256(path.read_bytes()).hexdigest():
            raise DatasheetError(f"{path} is not the file that the signoff run judged; run signoff again")


def layout(gds):
    """The block's width and height in µm, and {pin: (layer, place)} of the top cell's labels."""
    import klayout.db as db

    from himpl import tech

    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{gds} does not exist")
    drawing = db.Layout()
    drawing.read(str(gds))
    top = drawing.top_cell()
    box = top.dbbox()
    names = {(layer.number, layer.datatype): layer.name for layer in vars(tech).values() if isinstance(layer, tech.Layer)}
    pins = {}
    for index in drawing.layer_indexes():
        info = drawing.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            if text.string not in PINS:
                continue
            gaps = {"left edge": text.x - box.left, "right edge": box.right - text.x,
                    "bottom edge": text.y - box.bottom, "top edge": box.top - text.y}
            edge = min(gaps, key=gaps.get)
            place = edge if gaps[edge] <= EDGE_UM else "inside the block"
            pins[text.string] = (names.get((info.layer, 0), f"{info.layer}/{info.datatype}"), place)
    missing = [pin for pin in PINS if pin not in pins]
    if missing:
        raise DatasheetError(f"{gds} has no label {', '.join(missing)}")
    return box.width(), box.height(), pins


def ports(netlist):
    """The ports of the mixer's subcircuit in its schematic netlist; they must be the eight pins of the table."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DatasheetError(f"{netlist} does not exist")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "gilbert":
            if words[2:] != list(PINS):
                raise DatasheetError(f"{netlist}: the ports are {' '.join(words[2:])}, not {' '.join(PINS)}")
            return words[2:]
    raise DatasheetError(f"{netlist} has no subcircuit gilbert")


def picture_is_current(run):
    changed = git("diff", "--name-only", PICTURE_COMMIT, run.commit, "--", *(f":(glob){source}" for source in LAYOUT_SOURCES)).split()
    changed += [change[3:] for change in run.changes if any(Path(change[3:]).match(source) for source in LAYOUT_SOURCES)]
    if changed:
        raise DatasheetError(f"{PICTURE} shows the layout of commit {PICTURE_COMMIT}, and {', '.join(changed)} changed "
                             f"before the signoff run; draw it again (doc/gilbert_layout.rst) and set PICTURE_COMMIT")


def table(head, body):
    """A simple reStructuredText table; a cell may hold several lines."""
    rows = [[cell.split("\n") for cell in line] for line in [head] + body]
    widths = [max(len(part) for row in rows for part in row[column]) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)

    def lines(row):
        height = max(len(cell) for cell in row)
        return ["  ".join((cell[index] if index < len(cell) else "").ljust(width) for cell, width in zip(row, widths)).rstrip()
                for index in range(height)]

    text = [rule, *lines(rows[0]), rule]
    for row in rows[1:]:
        text += lines(row)
    return "\n".join(text + [rule]) + "\n"


def shown(value):
    if isinstance(value, tuple):
        return f"{value[0]:+.1f} to {value[1]:+.1f}"
    return f"{value:.4g}"


def plot_gain(path, curves, corners, limit, stamps):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.9), dpi=110)
    colours = dict(zip(corners, ["tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple"]))
    for (netlist, corner), points in curves.items():
        style = "-" if netlist == "extracted" else "--"
        axes.plot([frequency for frequency, _ in points], [gain for _, gain in points], style, color=colours[corner],
                  linewidth=1.2, label=f"{corner}, {netlist}")
    axes.axvline(limit, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlabel("IF (GHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_xlim(0, 2)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, ncol=2)
    footer(figure, stamps)
    save(figure, path)


def plot_isolation(path, isolations, limit, corner, stamps):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.5), dpi=110)
    axes.hist(isolations, bins=30, color="tab:blue", edgecolor="white", linewidth=0.4)
    axes.axvline(limit, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlabel(f"LO isolation at {corner} (dB)")
    axes.set_ylabel("samples")
    axes.grid(True, linewidth=0.4, axis="y")
    footer(figure, stamps)
    save(figure, path)


def footer(figure, stamps):
    figure.text(0.01, 0.01, "\n".join(stamps), fontsize=6, family="monospace", va="bottom")
    figure.tight_layout(rect=(0, 0.05 + 0.03 * len(stamps), 1, 1))


def save(figure, path):
    """A PNG of 64 colours, which keeps each figure small."""
    import io

    import matplotlib.pyplot as plt
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def gather(build):
    """Everything the datasheet shows, read and checked."""
    build = Path(build)
    corners, rows, stretch = load_rows(ROOT / LIMITS)
    signoff, _ = record("signoff", build / "signoff/gilbert", build / "signoff/gilbert.run.json", (0, 1),
                         "make signoff, or blocks/gilbert/run_record.py build/signoff/gilbert.run.json -- "
                         f"signoff run {CONFIG}")
    if shlex.split(signoff.command)[:3] != ["signoff", "run", CONFIG]:
        raise DatasheetError(f"the signoff record is of `{signoff.command}`, not of `signoff run {CONFIG}`")
    spec = signoff.folder / "spec"
    written_by(signoff, spec / "values.csv", spec / "table.md", signoff.folder / "report.json")
    extracted = read_values(spec / "values.csv", "layout")
    extracted_table = read_table(spec / "table.md")

    schematic, schematic_record = record("check-schematic", build / "check-schematic", build / "check-schematic/run.json",
                                         (0, 1), "make check-schematic")
    limits = schematic_record.get("limits")
    if not limits or Path(limits).resolve() != (ROOT / LIMITS).resolve():
        raise DatasheetError(f"make check-schematic held the schematic to {limits}, not to {LIMITS}")
    mc, mc_record = record("mc", build / "mc", build / "mc/lo_run.json", (0,), "make mc N=300")
    if mc_record.get("netlist") != "own extracted netlist":
        raise DatasheetError(f"build/mc holds a run on the {mc_record.get('netlist')}, not on the own extracted netlist")
    written_by(mc, build / "mc/lo.csv", build / "mc/lo.rst")

    results = []
    for row in rows:
        folder = schematic.folder / (f"{row.bench}_{row.samples}_samples" if row.samples else row.bench) / "spec"
        written_by(schematic, folder / "values.csv", folder / "table.md")
        before = figures(row, read_values(folder / "values.csv", "schematic"), folder)
        after = figures(row, extracted, spec)
        results.append((row, before, after, held_to_table(row, before, read_table(folder / "table.md"), folder),
                        held_to_table(row, after, extracted_table, spec)))

    curves = {}
    for corner in corners:
        curves[("schematic", corner)] = read_gain(schematic.folder / "ifbw/spec/ifbw" / corner / "run.log")
        curves[("extracted", corner)] = read_gain(spec / "ifbw" / corner / "run.log")
        written_by(schematic, schematic.folder / "ifbw/spec/ifbw" / corner / "run.log")
        written_by(signoff, spec / "ifbw" / corner / "run.log")

    by_name = {row.name: row for row in rows}
    samples = read_samples(build / "mc/lo.csv", by_name["lo_isolation"].corners, mc_record["samples"])
    iso_row = by_name["lo_isolation"]
    shared = mc_record["samples"] >= iso_row.samples and all(
        sorted(isolation for _, isolation in samples[corner][:iso_row.samples]) == sorted(value for where, value in
        extracted[iso_row.name] if where.startswith(f"{corner} sample ")) for corner in iso_row.corners)
    verdict, inputs = read_report(signoff.folder / "report.json")
    judged(inputs, build, "gds/gilbert.gds", "gilbert/gilbert.spice")
    width, height, pins = layout(build / "gds/gilbert.gds")
    ports(build / "gilbert/gilbert.spice")
    picture_is_current(signoff)
    for name, about in stretch:
        if about not in extracted_table:
            raise DatasheetError(f"{spec}/table.md has no row {name}")
    stretch = [(name, extracted_table[about][1]) for name, about in stretch]
    return dict(corners=corners, rows=by_name, stretch=stretch, results=results, curves=curves, samples=samples,
                signoff=signoff, schematic=schematic, mc=mc, shared=shared, mc_samples=mc_record["samples"],
                netlist=signoff_netlist(signoff, inputs), verdict=verdict,
                width=width, height=height, pins=pins)


def write(data, out):
    out = Path(out)
    corners, rows, signoff, schematic, mc = data["corners"], data["rows"], data["signoff"], data["schematic"], data["mc"]
    gain_png, isolation_png = out.with_name(out.stem + "_gain.png"), out.with_name(out.stem + "_isolation.png")
    iso_row, offset_row, bandwidth_row = rows["lo_isolation"], rows["offset"], rows["if_bandwidth"]
    hist_corner = "fast_hot"

    plot_gain(gain_png, data["curves"], corners, bandwidth_row.low,
              [f"extracted (solid): {signoff.stamp()}, {data['netlist']}",
               f"schematic (dashed): make check-schematic, commit {schematic.commit[:7]}"
               f"{' with local changes' if schematic.changes else ''}, build/gilbert/gilbert.spice"])
    isolations = [isolation for _, isolation in data["samples"][hist_corner] if isolation is not None]
    plot_isolation(isolation_png, isolations, iso_row.low, hist_corner,
                   [f"make mc N={data['mc_samples']}: {mc.command}, commit {mc.commit[:7]}"
                    f"{' with local changes' if mc.changes else ''}, own extracted netlist"])

    lines = [
        f".. Generated by make datasheet (blocks/gilbert/datasheet.py); edit the generator, not this file.",
        "",
        "Gilbert mixer datasheet",
        "=======================",
        "",
        f"Generated by ``make datasheet`` (``blocks/gilbert/datasheet.py``) from the ``spec/table.md`` and "
        f"``spec/values.csv`` that ``{signoff.command}`` and ``make check-schematic`` left, the samples of "
        f"``make mc N={data['mc_samples']}``, the layout ``build/gds/gilbert.gds`` and the schematic's netlist; the runs "
        f"are named below.",
        "",
        "The mixer is a double-balanced Gilbert down-conversion mixer on IHP SG13G2. It converts RF at 9 to 11 GHz with "
        "a 10 GHz LO at 0 dBm to a differential IF of up to 0.5 GHz, from a single 3.3 V supply. VCC must rise from 0 V in "
        "1 µs or longer, also after a drop; faster rises take the quad's V_CE above the npn13G2's 1.6 V rating while it "
        "conducts. A degenerated npn13G2 RF pair drives a "
        "cross-coupled npn13G2 switching quad; resistive loads and a two-section RC low-pass at each output keep the LO "
        "away from the IF pins. The RF and LO inputs are AC-coupled on chip and end in 50 Ω to VSS, and a bias chain "
        "sets both base biases. ``doc/gilbert_design.rst`` describes the circuit and ``doc/gilbert_layout.rst`` the "
        "layout.",
        "",
        "Pins",
        "----",
        "",
        f"The block is {data['width']:.1f} × {data['height']:.1f} µm, from ``build/gds/gilbert.gds``, the layout that "
        f"the signoff run judged. Each pin is a label in the top cell.",
        "",
        table(["pin", "direction", "use", "label", "place"],
              [[pin, direction, use, *data["pins"][pin]] for pin, (direction, use) in PINS.items()]),
        "The 50 Ω is the termination resistor; at 9 to 11 GHz the couplings and bases load it, and the RF port is not "
        "matched to 100 Ω differential.",
        "",
        "Runs",
        "----",
        "",
        table(["run", "command", "commit", "netlist", "samples"],
              [["signoff", f"``{signoff.command}``", signoff.tree(), data["netlist"],
                f"{offset_row.samples} for offset and isolation"],
               ["schematic", "``make check-schematic``", schematic.tree(), "schematic, build/gilbert/gilbert.spice",
                f"{offset_row.samples} for offset and isolation"],
               ["Monte Carlo", f"``make mc N={data['mc_samples']}``", mc.tree(), "as the signoff run's",
                f"{data['mc_samples']}, lo bench only"]]),
        f"Every run covers the corners {', '.join(corners)} of ``{LIMITS}``; its figures are the worst of each "
        f"corner's samples, the offset the mean ± 3σ. The signoff run ended in ``{data['verdict']}``. The Monte Carlo "
        f"run is ``{mc.command}``.",
        "",
        "Results",
        "-------",
        "",
        "Every figure holds with 0.1 pF from each IF pin to VSS and 2 kΩ across IFP and IFN, with no DC path; with "
        f"the IF pins unloaded the IF bandwidth falls below the {bandwidth_row.low:g} {bandwidth_row.unit} limit. "
        f"Each row of ``{LIMITS}`` at each corner before extraction (schematic, from ``make check-schematic``) and "
        f"after (extracted, from the signoff run). The status is that of each run's ``spec/table.md``.",
        "",
    ]
    body = []
    for row, before, after, status_before, status_after in data["results"]:
        name = LABELS.get(row.name, row.name.replace("_", " ")) + (f" ({row.unit})" if row.unit else "")
        body.append([name, row.limit(unit=False), "schematic", *[shown(before[corner]) for corner in corners], status_before])
        body.append(["", "", "extracted", *[shown(after[corner]) for corner in corners], status_after])
    lines.append(table(["row", "limit", "netlist", *corners, "status"], body))
    if data["stretch"]:
        lines += ["Stretch rows gate nothing; the signoff run's ``spec/table.md`` gives "
                  + " and ".join(f"{name} as {status}" for name, status in data["stretch"]) + ".", ""]

    extracted_offset = dict(next(entry for entry in data["results"] if entry[0] is offset_row)[2])
    extracted_iso = dict(next(entry for entry in data["results"] if entry[0] is iso_row)[2])
    spreads = {corner: spread(data["samples"][corner]) for corner in iso_row.corners}
    shared = "The first {0} samples of ``make mc`` at each corner give {1} isolation figures as the signoff run's {0}.".format(
        iso_row.samples, "the same" if data["shared"] else "other")
    silent = sum(entry[2] for entry in spreads.values())
    lines += [
        "Monte Carlo spread",
        "------------------",
        "",
        f"Offset (mean ± 3σ) and the worst LO isolation on the own extracted netlist, over the {offset_row.samples} "
        f"fixed-seed samples of the signoff run and the {data['mc_samples']} of ``make mc``.",
        "",
        table(["corner", f"offset, {offset_row.samples} (mV)", f"offset, {data['mc_samples']} (mV)",
               f"isolation, {iso_row.samples} (dB)", f"isolation, {data['mc_samples']} (dB)"],
              [[corner, shown(extracted_offset[corner]), shown(spreads[corner][0]),
                shown(extracted_iso[corner]), shown(spreads[corner][1])] for corner in iso_row.corners]),
        f"Limits: offset {offset_row.limit()}, isolation {iso_row.limit()}. "
        + (f"All {len(iso_row.corners) * data['mc_samples']} samples of ``make mc`` printed both figures."
           if not silent else f"{silent} samples of ``make mc`` printed no figure and are left out of its columns.")
        + " " + shared,
        "",
        "Figures",
        "-------",
        "",
        f".. figure:: {gain_png.name}",
        "",
        f"   Conversion gain against IF, upper sideband, LO at 10 GHz, from the ifbw bench's 40 tones: extracted "
        f"(solid) from ``{signoff.command}`` on commit {signoff.tree()}, schematic (dashed) from "
        f"``make check-schematic`` on commit {schematic.tree()}. The dotted line is the {bandwidth_row.limit()} "
        f"bandwidth limit.",
        "",
        f".. figure:: {isolation_png.name}",
        "",
        f"   LO isolation at {hist_corner} over the {len(isolations)} samples of ``make mc N={data['mc_samples']}`` "
        f"(``{mc.command}``, the own extracted netlist) on commit {mc.tree()}. The dotted line is the "
        f"{iso_row.limit()} limit.",
        "",
        f".. figure:: {Path(PICTURE).name}",
        "",
        f"   The layout, drawn by ``layout.picture()`` of ``blocks/gilbert/layout.py`` from the "
        f"``build/gds/gilbert.gds`` of commit ``{PICTURE_COMMIT}`` (``doc/gilbert_layout.rst``); the layout's sources "
        f"are unchanged from that commit to the signoff run's.",
    ]
    out.write_text("\n".join(lines) + "\n")
    return [out, gain_png, isolation_png]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--out", default=str(ROOT / OUT))
    arguments = parser.parse_args(argv)
    try:
        written = write(gather(arguments.build), arguments.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {os.path.relpath(path, ROOT)}: {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
