import json
import math
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from carts.checks.command import one_line
from carts.checks.layers import layer_numbers, read_gds
from carts.files import write_atomic
from carts.kit import DRC_RULES_FILE, drc_rules, kit_file
from carts.model import CartsError

ROOT = Path(__file__).resolve().parents[1]
SOURCE = Path("build/gds/carts_rzt.gds")
WORK = Path("build/drc_deck_comparison")
RECORD = Path("doc/drc_deck_comparison.txt")
COMMAND = ".venv/bin/python scripts/compare_drc_deck.py"
TOP = "carts_rzt"
DECK = "libs.tech/klayout/tech/drc/run_drc.py"
DECK_OPTIONS = ("--table=latchup", "--table=metal1", "--no_density", "--mp=1", "--density_thr=1")
RULES = ("LU.b", "M1.e")
LAYERS = ("activ_drw", "psd_drw", "nsd_drw", "metal1_drw")
MARKERS = {"polygon": kdb.DPolygon, "edge-pair": kdb.DEdgePair, "box": kdb.DBox, "edge": kdb.DEdge}

# Cases keep this far from the built layout and from each other, so that no two merge. The Metal1 pairs lie 5 um
# apart, beyond the 1.1 um that the wide-metal script searches beside a wide line.
CLEARANCE = 500

# a violation or a marker belongs to a case when it lies within this of the case's shapes
REACH = 50

# rounding of JSON figures
TOLERANCE = 0.001

# The deck grows the ptap in octagonal steps of 0.5 um up to the LU.b limit, and the octagon reaches farthest
# at 22.5 degrees off the axes, so squares of N+ are planted there off the ring's corners.
ANGLE = 22.5
STEP = 500
SQUARE = 300


@dataclass
class Case:
    name: str
    rule: str
    hand: float
    script: bool
    deck: bool
    reason: str = ""
    shapes: list = field(default_factory=list)

    def box(self):
        box = kdb.Box()
        for _, shape in self.shapes:
            box += shape
        return box


def guard_ring(layout, top, numbers):
    regions = {}
    for name in ("activ_drw", "psd_drw"):
        index = layout.find_layer(*numbers[name])
        regions[name] = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
    ring = (regions["activ_drw"] & regions["psd_drw"]).merged()
    if ring.count() != 1:
        raise CartsError(f"{SOURCE}: {TOP} holds {ring.count()} regions of P+ Activ, not one guard ring")
    return ring.bbox()


def n_plus(case, box):
    case.shapes += [("activ_drw", box), ("nsd_drw", box.enlarged(100, 100))]
    return case


def off_corner(corner, signs, near):
    """An N+ square whose nearest corner lies near nm from the ring's corner at ANGLE degrees from the x axis,
    away from the ring, and the distance of its far corner in um."""
    across = round(near * math.cos(math.radians(ANGLE)))
    up = round(near * math.sin(math.radians(ANGLE)))
    x, y = corner.x + signs[0] * across, corner.y + signs[1] * up
    box = kdb.Box(x, y, x + signs[0] * SQUARE, y + signs[1] * SQUARE)
    return box, round(math.hypot(across + SQUARE, up + SQUARE) / 1000, 4)


def octagon_reach(limit):
    """Steps of the deck's growth up to limit nm, and how far in um the grown octagon reaches at ANGLE."""
    steps = math.ceil(limit / STEP)
    return steps, steps * STEP / math.cos(math.radians(ANGLE)) / 1000


def diagonal(corner, signs, near, deck, limit):
    box, far = off_corner(corner, signs, near)
    steps, reach = octagon_reach(limit)
    reason = "" if deck else (f"the deck grows the ptap in {steps} octagonal steps of {STEP / 1000:g} um, which "
                              f"reach about {reach:.2f} um from the ring's corner at {ANGLE:g} degrees")
    name = f"square {near / 1000:g} to {far:.1f} um at {ANGLE:g} degrees"
    return n_plus(Case(name, "LU.b", far, True, deck, reason), box)


def metal_pair(case, right, bottom, widths, space, run):
    first, second = widths
    left = right - second - space
    case.shapes += [("metal1_drw", kdb.Box(left - first, bottom, left, bottom + run)),
                    ("metal1_drw", kdb.Box(right - second, bottom, right, bottom + run))]
    return case


# Plant the first N+ cases right of the ring and within its height, so that each distance runs straight out from
# the ring's outer edge.
def planted(ring, extent, limit):
    rows = [ring.bottom + round(ring.height() * share / 10) * 10 - 150 for share in (0.25, 0.5, 0.75)]

    def beside(near, far, row):
        return kdb.Box(ring.right + near, row, ring.right + far, row + 300)

    return [
        n_plus(Case("square at 19.5 um", "LU.b", 19.5, False, False), beside(19200, 19500, rows[0])),
        n_plus(Case("square at 20.5 um", "LU.b", 20.5, True, True), beside(20200, 20500, rows[1])),
        n_plus(Case("stripe from 5 to 25 um", "LU.b", 25.0, True, False,
                    "the deck passes an N+ region that comes within 20 um of a ptap anywhere"),
               beside(5000, 25000, rows[2])),
        diagonal(kdb.Point(ring.right, ring.top), (1, 1), 20300, False, limit),
        diagonal(kdb.Point(ring.right, ring.bottom), (1, -1), 21500, False, limit),
        diagonal(kdb.Point(ring.left, ring.top), (-1, 1), 21800, True, limit),
        metal_pair(Case("0.5 um line beside a 0.2 um line", "M1.e", 0.2, True, True),
              extent.left - 5000, ring.bottom, (500, 200), 200, 5000),
        metal_pair(Case("two 0.4 um lines", "M1.e", 0.2, True, False,
                   "the deck measures Metal1 against its own wide part, which leaves out a pair of two wide lines"),
              extent.left - 10000, ring.bottom, (400, 400), 200, 5000),
    ]


def plant(source, target, cases, numbers, extent):
    layout = read_gds(source)
    top = layout.cell(TOP)
    if top is None:
        raise CartsError(f"{source}: no cell {TOP}")
    taken = [extent]
    for case in cases:
        box = case.box()
        if any(box.enlarged(CLEARANCE, CLEARANCE).overlaps(other) for other in taken):
            raise CartsError(f"the case {case.name} is not clear of the layout and the other cases")
        taken.append(box)
        for name, shape in case.shapes:
            top.shapes(layout.layer(*numbers[name])).insert(shape)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


def project_check(module, layouts, out):
    command = [sys.executable, "-m", f"carts.checks.{module}", *map(str, layouts), "--out", str(out)]
    finished = subprocess.run(command, capture_output=True, text=True)
    if finished.returncode not in (0, 1):
        last = (finished.stderr.strip().splitlines() or ["no message"])[-1]
        raise CartsError(f"carts.checks.{module} ended with exit status {finished.returncode}: {last}")
    result = json.loads(out.read_text())
    if "error" in result:
        raise CartsError(f"carts.checks.{module}: {result['error']}")
    judged = []
    for entry in result["files"]:
        cells = [cell for cell in entry["cells"] if cell["cell"] == TOP]
        if not cells:
            raise CartsError(f"carts.checks.{module} judged no cell {TOP} in {entry['path']}")
        judged.append(cells[0])
    return judged


def script_hits(lu_b, wide_metal):
    hits = [("LU.b", miss["distance_um"], miss["x_um"], miss["y_um"]) for miss in lu_b["violations"]]
    for entries in wide_metal["layers"].values():
        for entry in entries:
            hits += [(entry["rule"], miss["space_um"], miss["x_um"], miss["y_um"])
                     for miss in entry.get("violations", [])]
    return hits


def run_deck(layout, folder):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise CartsError("PYTHON_EXE is not set, so the kit's run_drc.py cannot be run")

    # Start from an empty folder, so that a result database left by an earlier run is never read.
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [python, str(kit_file(DECK)), f"--path={layout.resolve()}", f"--run_dir={folder.resolve()}",
               f"--topcell={TOP}", *DECK_OPTIONS, f"--drc_json={kit_file(DRC_RULES_FILE)}"]
    start = time.perf_counter()
    with open(folder / "run_drc.out", "w") as output:
        status = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    elapsed = time.perf_counter() - start

    # run_drc.py exits 1 both for markers and for a crash, so a run counts only with its report and the
    # deck's closing log line.
    reports = sorted(folder.glob("*.lyrdb"))
    if status not in (0, 1) or len(reports) != 1:
        raise CartsError(f"the kit's DRC run failed with exit status {status} and {len(reports)} result databases, "
                         f"see {folder / 'run_drc.out'}")
    log = reports[0].with_suffix(".log")
    if not log.is_file() or "completed in" not in log.read_text(errors="replace"):
        raise CartsError(f"the kit's DRC run did not reach its end, see {log}")
    return reports[0], elapsed


def klayout_version():
    try:
        return subprocess.run(["klayout", "-b", "-v"], capture_output=True, text=True).stdout.strip() or "KLayout"
    except OSError:
        return "KLayout"


def marker_box(text, path):
    kind, _, shape = (text or "").partition(":")
    reader = MARKERS.get(kind.strip())
    if reader is None:
        raise CartsError(f"{path}: a marker of unknown kind {kind.strip()!r}")
    try:
        return reader.from_s(shape.strip()).bbox()
    except RuntimeError:
        raise CartsError(f"{path}: an unreadable marker {text!r}") from None


def deck_markers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CartsError(f"{path}: unreadable result database ({error})") from None
    if root.tag != "report-database" or root.findtext("top-cell") != TOP or root.find("items") is None:
        raise CartsError(f"{path}: not a result database of {TOP} with a list of items")
    categories = {category.findtext("name") for category in root.iterfind("categories/category")}
    missing = [rule for rule in RULES if rule not in categories]
    if missing:
        raise CartsError(f"{path}: no category {missing[0]}, so the deck did not run that rule")

    markers = []
    for item in root.iterfind("items/item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        values = [value.text for value in item.iterfind("values/value")]
        if not rule or not values:
            raise CartsError(f"{path}: an item without a category or a marker")
        box = kdb.DBox()
        for text in values:
            box += marker_box(text, path)
        markers.append((rule, box))
    return markers


def within(case, x, y, dbu):
    return case.box().enlarged(REACH, REACH).contains(kdb.Point(round(x / dbu), round(y / dbu)))


def place(x, y):
    return f"({x:.3f}, {y:.3f}) um"


def judge(case, hits, markers, alone, dbu):
    found = [hit for hit in hits if hit[0] == case.rule and within(case, hit[2], hit[3], dbu)]
    marked = [box for rule, box in markers if rule == case.rule and within(case, box.center().x, box.center().y, dbu)]
    if found:
        figure, x, y = found[0][1:]
        script = f"flags, {figure:.3f} um at {place(x, y)}"
    elif case.rule == "LU.b" and alone["greatest_um"] is not None and within(case, alone["x_um"], alone["y_um"], dbu):
        figure = alone["greatest_um"]
        script = f"passes, {figure:.3f} um at {place(alone['x_um'], alone['y_um'])}"
    else:
        figure = None
        script = "passes"
    deck = f"{len(marked)} marker{'' if len(marked) == 1 else 's'}"
    deck += "".join(f", ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um" for box in marked)

    wrong = []
    if bool(found) != case.script:
        wrong.append(f"the script {'flags' if found else 'passes'} it")
    if bool(marked) != case.deck:
        wrong.append(f"the deck {'flags' if marked else 'passes'} it")
    if figure is None or abs(figure - case.hand) > TOLERANCE:
        wrong.append(f"the script's figure is not the hand value {case.hand:g} um")
    if not wrong:
        outcome = "as expected" if case.script == case.deck else "expected difference"
    else:
        outcome = "NOT AS EXPECTED"
    row = (case.name, f"{case.hand:g} um", script, deck, "yes" if bool(found) == bool(marked) else "no", outcome)
    return row, [f"{case.rule} {case.name}: {' and '.join(wrong)}."] if wrong else []


def strays(cases, hits, markers, dbu):
    faults = [f"The script lists {rule} at {place(x, y)}, {figure:.3f} um, outside the planted cases."
              for rule, figure, x, y in hits
              if not any(case.rule == rule and within(case, x, y, dbu) for case in cases)]
    for rule, box in markers:
        x, y = box.center().x, box.center().y
        if not any(case.rule == rule and within(case, x, y, dbu) for case in cases):
            faults.append(f"The deck marks {rule} at {place(x, y)}, outside the planted cases.")
    return faults


def table(heading, rows):
    rows = [heading, *rows]
    widths = [max(len(row[column]) for row in rows) for column in range(len(heading))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]


def record(cases, rows, faults, ring, commands, elapsed, version):
    lu_b = [row for case, row in zip(cases, rows) if case.rule == "LU.b"]
    metal = [row for case, row in zip(cases, rows) if case.rule == "M1.e"]
    lines = [
        f"Generated by `{COMMAND}` from {SOURCE}. It is run by hand outside CI.",
        "",
        "Comparison of the project's layout checks with the kit's DRC deck",
        "",
        "Design",
        "",
        f"The script copies {SOURCE} to {WORK / 'carts_rzt.gds'} and plants {len(cases)} cases in its top cell {TOP}, "
        f"each at least {CLEARANCE / 1000:g} um clear of the built layout and of the other cases. The first three LU.b "
        "cases are Activ under nSD, 0.3 um high, right of the contacted ptap guard ring and within its height, so that "
        f"each distance runs straight out from the ring's outer edge at x = {ring.right / 1000:.3f} um. The other "
        f"three are squares of {SQUARE / 1000:g} um off three corners of the ring. The nearest corner of each lies at "
        f"{ANGLE:g} degrees from the x axis as seen from the ring's corner, so each square lies wholly between the two "
        "distances in its name, and its hand value is the distance of its far corner. The two M1.e cases are pairs of "
        "Metal1 lines 0.2 um apart over a parallel run of 5 um, left of the layout.",
        "",
        "Both of the project's scripts run on the copy. The LU.b script prints a figure only for the greatest "
        "distance and for the regions beyond 20 um, so the square at 19.5 um is also planted alone in a second "
        f"copy, {WORK / 'carts_rzt_alone.gds'}, and its figure is that copy's greatest distance.",
        "",
        *[f"  {command}" for command in commands[:2]],
        "",
        "The kit's deck runs directly on the first copy with the tables latchup and metal1 and the rule table that "
        "the project's scripts read, on one thread. The markers are read from its result database, and each is "
        "given by its bounding box.",
        "",
        f"  {commands[2]}",
        "",
        f"The deck run took {elapsed:.1f} s with {version}, from the start of run_drc.py to its exit.",
        "",
        "Results",
        "",
        "A case is flagged by a script when the script lists a violation of the rule inside it, and by the deck "
        "when a marker of the rule lies inside it. The hand value is the greatest distance from the ring for LU.b "
        "and the space between the lines for M1.e. The figure of the square at 19.5 um is from the second copy.",
        "",
        "LU.b",
        "",
        *table(("Case", "Hand", "Script", "Deck", "Agree", "Outcome"), lu_b),
        "",
        "M1.e",
        "",
        *table(("Case", "Hand", "Script", "Deck", "Agree", "Outcome"), metal),
        "",
        "Expected differences",
        "",
        *[f"{case.rule}, {case.name}. The script flags the case and the deck passes it, since {case.reason}."
          for case in cases if case.script != case.deck],
        "",
        "Outcome",
        "",
    ]
    if faults:
        lines += [f"{len(faults)} outcome{'' if len(faults) == 1 else 's'} differ from what is expected.", *faults]
    else:
        lines.append("Every outcome is as expected, and neither the scripts nor the deck flag anything outside the "
                     "planted cases.")
    return "\n".join(lines) + "\n"


def main():
    os.chdir(ROOT)
    numbers = layer_numbers(LAYERS)
    source = read_gds(SOURCE)
    top = source.cell(TOP)
    if top is None:
        raise CartsError(f"{SOURCE}: no cell {TOP}")
    ring = guard_ring(source, top, numbers)
    extent = top.bbox()
    dbu = source.dbu
    cases = planted(ring, extent, drc_rules(["LU_b"])["LU_b"])

    # planted copies
    copy = WORK / "carts_rzt.gds"
    alone = WORK / "carts_rzt_alone.gds"
    plant(SOURCE, copy, cases, numbers, extent)
    plant(SOURCE, alone, [case for case in cases if case.rule == "LU.b" and not case.script], numbers, extent)

    # project scripts
    lu_b, lu_b_alone = project_check("lu_b", (copy, alone), WORK / "lu_b.json")
    wide_metal, = project_check("wide_metal_spacing", (copy,), WORK / "wide_metal_spacing.json")
    hits = script_hits(lu_b, wide_metal)

    # kit's deck
    report, elapsed = run_deck(copy, WORK / "deck")
    markers = deck_markers(report)

    rows = []
    faults = []
    for case in cases:
        row, wrong = judge(case, hits, markers, lu_b_alone, dbu)
        rows.append(row)
        faults += wrong
    faults += strays(cases, hits, markers, dbu)

    deck = kit_file(DECK).relative_to(Path(os.environ["PDK_ROOT"]))
    rules = kit_file(DRC_RULES_FILE).relative_to(Path(os.environ["PDK_ROOT"]))
    commands = [f".venv/bin/python -m carts.checks.lu_b {copy} {alone} --out {WORK / 'lu_b.json'}",
                f".venv/bin/python -m carts.checks.wide_metal_spacing {copy} --out {WORK / 'wide_metal_spacing.json'}",
                f"$PYTHON_EXE $PDK_ROOT/{deck} --path={copy} --run_dir={WORK / 'deck'} --topcell={TOP} "
                f"{' '.join(DECK_OPTIONS)} --drc_json=$PDK_ROOT/{rules}"]
    text = record(cases, rows, faults, ring, commands, elapsed, klayout_version())
    write_atomic(str(RECORD), text)
    sys.stdout.write(text)
    return 1 if faults else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"compare_drc_deck: {one_line(error)}", file=sys.stderr)
        sys.exit(2)
