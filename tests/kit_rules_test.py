#!/usr/bin/env python3
"""Known layouts for scripts/kit_rules.py, run with PYTHON_EXE for klayout.db."""
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from tally import Tally

root = Path(__file__).resolve().parent.parent
script = root / "scripts" / "kit_rules.py"

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)

tally = Tally()
check = tally.check


def near(value, target, tolerance=0.003):
    return value is not None and abs(value - target) <= tolerance


def write(folder, name, shapes, cells=("cf_opamp",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name in cells:
        cell = layout.create_cell(cell_name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(path, top=None):
    command = [sys.executable, str(script), str(path)] + ([top] if top else [])
    done = subprocess.run(command, capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return done, values


def ptap(x, y=0.0):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nmos(x, y=0.0, length=2.0):
    return [(ACTIV, (x, y, x + length, y + 1)), (GATPOLY, (x + 0.8, y - 0.2, x + 1.0, y + 1.2))]


def latchup_cases(folder):
    # the far edge of the NMOS sets the distance, the tap ends at x = 1
    for distance, passes in ((19.9, True), (20.1, False)):
        path = write(folder, f"lub_{distance}", ptap(0) + nmos(distance - 1))
        done, values = run(path)
        check(f"LU.b at {distance} um exit", done.returncode == (0 if passes else 1))
        check(f"LU.b at {distance} um distance", near(values.get("lub_max_distance_um"), distance))
        check(f"LU.b at {distance} um count", values.get("lub_violations") == (0 if passes else 1))

    # an ntap-like N+ in the well 40 um away does not count
    shapes = ptap(0) + nmos(4) + [(ACTIV, (40, 0, 42, 1)), (NWELL, (38, -2, 44, 3))]
    done, values = run(write(folder, "lub_well", shapes))
    check("N+ in n-well exit", done.returncode == 0)
    check("N+ in n-well distance", near(values.get("lub_max_distance_um"), 5.0))
    check("N+ in n-well areas", values.get("lub_nplus_areas") == 1)

    # P+ inside an n-well is no tie
    shapes = ptap(0) + nmos(30) + [(ACTIV, (34, 0, 35, 1)), (PSD, (33.8, -0.2, 35.2, 1.2)),
                                   (NWELL, (33, -1, 36, 2))]
    done, values = run(write(folder, "lub_pwell_tap", shapes))
    check("P+ in n-well is no tie", done.returncode == 1 and near(values.get("lub_max_distance_um"), 31.0))

    done, values = run(write(folder, "lub_no_tie", nmos(0)))
    check("N+ without tie fails", done.returncode == 1 and values.get("lub_violations") == 1)

    # two areas each side of the tap, both orders in the file
    for label, left, right, worst, count in (("pass", 17, 12, 17.0, 0), ("fail", 27, 23, 27.0, 2)):
        first = nmos(-left, length=2)
        second = nmos(right - 1, length=2)
        for order, shapes in (("ab", first + second), ("ba", second + first)):
            done, values = run(write(folder, f"lub_two_{label}_{order}", ptap(0) + shapes))
            check(f"two N+ {label} {order} worst", near(values.get("lub_max_distance_um"), worst))
            check(f"two N+ {label} {order} count", values.get("lub_violations") == count)
            check(f"two N+ {label} {order} exit", done.returncode == (0 if count == 0 else 1))


def pair(layer, width, space, length=5.0, other_width=0.2, other_length=None, x=0.0, y=0.0):
    other_length = length if other_length is None else other_length
    return [(layer, (x, y, x + length, y + width)),
            (layer, (x, y + width + space, x + other_length, y + width + space + other_width))]


def wide(folder, name, shapes, rule, count, worst=None):
    done, values = run(write(folder, name, shapes))
    check(f"{name} count", values.get(f"{rule}_violations") == count)
    check(f"{name} exit", done.returncode == (0 if count == 0 else 1))
    if worst is not None:
        check(f"{name} worst", near(values.get(f"{rule}_worst_space_um"), worst, 0.0005))
    return values


def metal1_cases(folder):
    wide(folder, "m1_wide_0.21", pair(METAL1, 0.5, 0.21), "m1_e", 1, 0.21)
    wide(folder, "m1_wide_0.23", pair(METAL1, 0.5, 0.23), "m1_e", 0)
    wide(folder, "m1_narrow", pair(METAL1, 0.28, 0.21), "m1_e", 0)
    wide(folder, "m1_run_0.9", pair(METAL1, 0.5, 0.21, other_length=0.9), "m1_e", 0)
    wide(folder, "m1_run_1.1", pair(METAL1, 0.5, 0.21, other_length=1.1), "m1_e", 1, 0.21)

    # M1.f needs both width and run above 10 um
    values = wide(folder, "m1_f_0.59", pair(METAL1, 10.5, 0.59, 20, 1), "m1_f", 1, 0.59)
    check("m1_f_0.59 not M1.e", values.get("m1_e_violations") == 0)
    check("m1_f_0.59 total", values.get("wide_space_violations") == 1)
    wide(folder, "m1_f_0.61", pair(METAL1, 10.5, 0.61, 20, 1), "m1_f", 0)
    wide(folder, "m1_f_width", pair(METAL1, 9.9, 0.59, 20, 1), "m1_f", 0)
    wide(folder, "m1_f_run", pair(METAL1, 10.5, 0.59, 20, 1, other_length=9), "m1_f", 0)

    # two neighbours, the worse one written first and last
    above = [(METAL1, (0, 0.69, 5, 0.89))]
    below = [(METAL1, (0, -0.41, 5, -0.21))]
    line = [(METAL1, (0, 0, 5, 0.5))]
    wide(folder, "m1_two_ab", line + above + below, "m1_e", 2, 0.19)
    wide(folder, "m1_two_ba", below + line + above, "m1_e", 2, 0.19)

    # shapes that touch merge, and a fold back beside the wide line is a notch
    touching = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (1, 0.4, 4, 0.6))]
    wide(folder, "m1_touching", touching, "m1_e", 0)
    hairpin = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (5, 0, 5.2, 0.9)), (METAL1, (0, 0.7, 5.2, 0.9))]
    wide(folder, "m1_hairpin", hairpin, "m1_e", 1, 0.2)

    # only 0.5 um of the neighbour runs beside the wide part of the line
    step = [(METAL1, (0, 0, 0.5, 0.5)), (METAL1, (0, 0.25, 10, 0.5)), (METAL1, (0, 0.7, 10, 0.9))]
    wide(folder, "m1_step", step, "m1_e", 0)


def upper_cases(folder):
    for layer, rule in ((METAL2, "m2_e"), (METAL4, "m4_e")):
        label = rule[:2]
        wide(folder, f"{label}_wide_0.23", pair(layer, 0.5, 0.23), rule, 1, 0.23)
        wide(folder, f"{label}_wide_0.25", pair(layer, 0.5, 0.25), rule, 0)
        wide(folder, f"{label}_narrow", pair(layer, 0.37, 0.23), rule, 0)
        wide(folder, f"{label}_run_0.9", pair(layer, 0.5, 0.23, other_length=0.9), rule, 0)
    wide(folder, "m2_f_0.59", pair(METAL2, 10.5, 0.59, 20, 1), "m2_f", 1, 0.59)
    wide(folder, "m2_f_0.61", pair(METAL2, 10.5, 0.61, 20, 1), "m2_f", 0)

    wide(folder, "tm2_4.9", pair(TOPMETAL2, 6, 4.9, 60, 2), "tm2_br", 1, 4.9)
    wide(folder, "tm2_5.1", pair(TOPMETAL2, 6, 5.1, 60, 2), "tm2_br", 0)
    wide(folder, "tm2_narrow", pair(TOPMETAL2, 4.8, 4.9, 60, 2), "tm2_br", 0)
    wide(folder, "tm2_run_49", pair(TOPMETAL2, 6, 4.9, 60, 2, other_length=49), "tm2_br", 0)
    wide(folder, "tm2_run_51", pair(TOPMETAL2, 6, 4.9, 60, 2, other_length=51), "tm2_br", 1, 4.9)
    inductor = pair(TOPMETAL2, 6, 4.9, 60, 2) + [(IND, (-1, -1, 61, 7))]
    wide(folder, "tm2_inductor", inductor, "tm2_br", 0)


def input_cases(folder):
    def refused(name, path, top=None):
        done, _ = run(path, top)
        check(f"{name} refused", done.returncode == 2 and "Traceback" not in done.stderr
              and "RULES PASS" not in done.stdout)

    refused("missing file", folder / "absent.gds")

    garbled = folder / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    refused("garbled bytes", garbled)

    truncated = folder / "truncated.gds"
    truncated.write_bytes(write(folder, "whole", pair(METAL1, 0.5, 0.23)).read_bytes()[:40])
    refused("truncated GDS", truncated)

    # a readable layout in another format is still refused
    layout = db.Layout()
    layout.read(str(write(folder, "stream", pair(METAL1, 0.5, 0.23))))
    layout.write(str(folder / "stream.oas"))
    oasis = folder / "oasis.gds"
    oasis.write_bytes((folder / "stream.oas").read_bytes())
    refused("OASIS under a GDS name", oasis)

    empty = folder / "empty.gds"
    empty.write_bytes(b"")
    refused("empty file", empty)

    refused("no cells", write(folder, "no_cells", [], cells=()))
    refused("wrong top cell", write(folder, "wrong_top", pair(METAL1, 0.5, 0.23)), "cf_rcnet")
    refused("other layers only", write(folder, "other_layers", [((200, 0), (0, 0, 5, 5))]))

    two_tops = write(folder, "two_tops", pair(METAL1, 0.5, 0.23), cells=("cf_rcnet", "cf_opamp"))
    refused("two top cells unnamed", two_tops)
    done, _ = run(two_tops, "cf_opamp")
    check("two top cells named", done.returncode == 0 and done.stdout.splitlines()[-1] == "RULES PASS")


with tempfile.TemporaryDirectory(prefix="kit_rules_") as name:
    folder = Path(name)
    latchup_cases(folder)
    metal1_cases(folder)
    upper_cases(folder)
    input_cases(folder)

sys.exit(tally.close())
