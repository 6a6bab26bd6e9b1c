#!/usr/bin/env python3
"""Model cutoff at every trim code over process, supply and temperature.

usage: model_sweep.py TEMPLATE_DIR OUT_DIR

TEMPLATE_DIR holds header.spice and cells.spice of a signoff run of the model
bench at tt. Each process corner gets the transistor trim search at 27 C and
1.2 V, and each of its supply and temperature points gets the op-amp run at the
trimmed code and the network run at every code. The model then runs at every
code with the parameters of its own point.
"""
import csv
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
import model_bench as bench  # noqa: E402

PROCESSES = (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"))
SUPPLIES = (1.14, 1.2, 1.26)
TEMPERATURES = (-20, 27, 85)
CODES = tuple(range(8))
TRIM_VDD = 1.2
TRIM_TEMP = 27
CUTOFF_LOW_MHZ = 1.84
CUTOFF_HIGH_MHZ = 2.16
MODEL_JOBS = 2

TRIM_LINE = re.compile(r"^trim code (\S+) f3db_hz (\S+)\s*$")


class SweepError(Exception):
    pass


def corner_header(template, mos, passives, vdd, temp):
    """The template header with its libraries, temperature and supply replaced."""
    replacements = (
        (r"(cornerMOSlv\.lib) mos_\w+$", rf"\1 mos_{mos}"),
        (r"(cornerMOShv\.lib) mos_\w+$", rf"\1 mos_{mos}"),
        (r"(cornerRES\.lib) res_\w+$", rf"\1 res_{passives}"),
        (r"(cornerCAP\.lib) cap_\w+$", rf"\1 cap_{passives}"),
        (r"(cornerHBT\.lib) hbt_\w+$", rf"\1 hbt_{passives}"),
        (r"(cornerDIO\.lib) dio_\w+$", rf"\1 dio_{mos}"),
        (r"^\.temp \S+$", f".temp {temp}"),
        (r"^\.param vdd=\S+$", f".param vdd={vdd}"),
    )
    text = template
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise SweepError(f"the header has {count} lines for /{pattern}/, not one")
    return text


def trim_frequencies(text):
    """Cutoff of each code in the trim search's log, in Hz."""
    found = {}
    for line in text.splitlines():
        match = TRIM_LINE.match(line.strip())
        if not match:
            continue
        try:
            code = int(match.group(1))
            hertz = float(match.group(2))
        except ValueError:
            raise SweepError(f"unreadable trim line: {line.strip()}") from None
        if code not in CODES or code in found or not hertz > 0:
            raise SweepError(f"bad trim line: {line.strip()}")
        found[code] = hertz
    missing = [code for code in CODES if code not in found]
    if missing:
        raise SweepError("the trim search gives no cutoff at code " + ", ".join(map(str, missing)))
    return found


def value_range(values):
    """Lowest and highest of the values, None where there are none."""
    values = [value for value in values if value is not None]
    if not values:
        return None
    return min(values), max(values)


def prepare(folder, header_text, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text)
    bench.write_setup(folder, header, netlist, os.environ.get("PDK_ROOT", "/opt/pdk"))


def block_runs(template, netlist, out):
    """Transistor trim search and block runs; returns trims and points."""
    trims = {}
    points = {}
    for mos, passives in PROCESSES:
        process = f"{mos}_{passives}"
        try:
            folder = out / process / "trim"
            prepare(folder, corner_header(template, mos, passives, TRIM_VDD, TRIM_TEMP), netlist)
            figures = bench.run_deck(folder, "cutoff", bench.CUTOFF_FIGURES)
            code = bench.trim_code(figures)
            log = (folder / "cutoff.log").read_text(errors="replace")
            trims[process] = {"code": code, "hertz": trim_frequencies(log)}
        except (bench.BenchError, SweepError, OSError) as error:
            trims[process] = {"error": f"trim search: {error}"}
        print(f"{process} trim: {trims[process].get('code', trims[process].get('error'))}",
              flush=True)

        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                point = {"networks": {}, "errors": {}}
                points[(process, vdd, temp)] = point
                if "error" in trims[process]:
                    point["error"] = "no trim code"
                    continue
                base = out / process / f"{vdd}V_{temp}C"
                try:
                    header_text = corner_header(template, mos, passives, vdd, temp)
                    prepare(base / "opamp", header_text, netlist)
                    point["opamp"] = bench.run_deck(base / "opamp", "opamp", bench.OPAMP_FIGURES,
                                                    trims[process]["code"])
                except (bench.BenchError, SweepError, OSError) as error:
                    point["error"] = f"op-amp: {error}"
                    continue
                for step in CODES[1:]:
                    try:
                        prepare(base / f"network{step}", header_text, netlist)
                        point["networks"][step] = bench.run_deck(
                            base / f"network{step}", "network", bench.NETWORK_FIGURES, step)
                    except (bench.BenchError, OSError) as error:
                        point["errors"][step] = f"network: {error}"
                print(f"{process} {vdd} V {temp} C: blocks done", flush=True)
    return trims, points


def model_row(out, trims, points, key, code):
    process, vdd, temp = key
    mos, passives = process.split("_")
    row = {"process": mos, "passives": passives, "vdd_v": vdd, "temp_c": temp, "code": code,
           "trimmed": "", "model_f3db_mhz": "", "transistor_f3db_mhz": "", "error_pct": "",
           "a0_db": "", "gbw_mhz": "", "csum_pf": "", "r1_ohm": "", "r2_ohm": "", "r3_ohm": "",
           "c1_pf": "", "c2_pf": "", "status": "ok"}
    point = points[key]
    trim = trims[process]
    if "code" in trim:
        row["trimmed"] = "yes" if code == trim["code"] else ""
    step = bench.step_code(code)
    if "error" in point:
        row["status"] = f"failed: {point['error']}"
        return row
    if step not in point["networks"]:
        row["status"] = f"failed: {point['errors'].get(step, 'no network run')}"
        return row
    try:
        parameters = bench.model_parameters(point["opamp"], point["networks"][step], code)
        folder = out / process / f"{vdd}V_{temp}C" / "model"
        folder.mkdir(parents=True, exist_ok=True)
        figures = bench.run_model(folder, parameters, code, with_q=False, name=f"code{code}")
    except (bench.BenchError, OSError) as error:
        row["status"] = f"failed: model: {error}"
        return row

    model_mhz = figures["f3db_hz"] / 1e6
    row.update({
        "model_f3db_mhz": f"{model_mhz:.4f}",
        "a0_db": f"{point['opamp']['dc_gain_db']:.2f}",
        "gbw_mhz": f"{point['opamp']['gbw_mhz']:.2f}",
        "csum_pf": f"{parameters['CSUM_F'] * 1e12:.3f}",
        "r1_ohm": f"{parameters['R1_OHM']:.1f}",
        "r2_ohm": f"{parameters['R2_OHM']:.1f}",
        "r3_ohm": f"{parameters['R3_OHM']:.1f}",
        "c1_pf": f"{(parameters['C1_BASE_F'] + code * parameters['C1_STEP_F']) * 1e12:.4f}",
        "c2_pf": f"{(parameters['C2_BASE_F'] + code * parameters['C2_STEP_F']) * 1e12:.4f}",
    })
    if vdd == TRIM_VDD and temp == TRIM_TEMP and "hertz" in trim:
        transistor_mhz = trim["hertz"][code] / 1e6
        row["transistor_f3db_mhz"] = f"{transistor_mhz:.4f}"
        row["error_pct"] = f"{100 * (model_mhz - transistor_mhz) / transistor_mhz:+.3f}"
    return row


def summary(rows, trims, seconds):
    lines = ["Model cutoff sweep (generated by scripts/model_sweep.py)", ""]
    for mos, passives in PROCESSES:
        process = f"{mos}_{passives}"
        trim = trims[process]
        lines.append(f"{mos} with {passives} passives: "
                     + (f"trim code {trim['code']}" if "code" in trim else trim["error"]))
        lines.append("model f3db in MHz, * marks the trimmed code")
        lines.append("  vdd  temp " + "".join(f"{code:>9}" for code in CODES))
        own = [row for row in rows if row["process"] == mos]
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                cells = []
                for code in CODES:
                    row = next(r for r in own if r["vdd_v"] == vdd and r["temp_c"] == temp
                               and r["code"] == code)
                    text = row["model_f3db_mhz"] or "failed"
                    cells.append(f"{text}{'*' if row['trimmed'] else ' '}".rjust(9))
                lines.append(f"{vdd:5.2f} {temp:5d} " + "".join(cells))
        at_trim = [row for row in own if row["transistor_f3db_mhz"]]
        if at_trim:
            lines.append("transistors at 27 C and 1.2 V, MHz".ljust(23) + "".join(
                f"{row['transistor_f3db_mhz']:>9} " for row in at_trim))
            lines.append("model error there, %".ljust(23) + "".join(
                f"{row['error_pct']:>9} " for row in at_trim))
            errors = value_range([abs(float(row["error_pct"])) for row in at_trim])
            lines.append(f"largest model error at 27 C and 1.2 V: {errors[1]:.3f} %")
        trimmed = value_range([float(row["model_f3db_mhz"]) for row in own
                               if row["trimmed"] and row["model_f3db_mhz"]])
        if trimmed:
            inside = CUTOFF_LOW_MHZ <= trimmed[0] and trimmed[1] <= CUTOFF_HIGH_MHZ
            lines.append(f"trimmed code over supply and temperature: {trimmed[0]:.3f} to "
                         f"{trimmed[1]:.3f} MHz, {'inside' if inside else 'outside'} "
                         f"{CUTOFF_LOW_MHZ} to {CUTOFF_HIGH_MHZ} MHz")
        lines.append("")
    failed = [row for row in rows if row["status"] != "ok"]
    lines.append(f"{len(rows)} points, {len(failed)} failed, {seconds / 60:.1f} minutes")
    for row in failed:
        lines.append(f"failed: {row['process']} {row['vdd_v']} V {row['temp_c']} C "
                     f"code {row['code']}: {row['status']}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    template_dir, out = Path(argv[1]), Path(argv[2])
    start = time.monotonic()
    try:
        template = (template_dir / "header.spice").read_text()
        netlist = (template_dir / "cells.spice").resolve()
        if not netlist.is_file():
            raise SweepError(f"no file {netlist}")
    except (OSError, SweepError) as error:
        print(f"model sweep: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    trims, points = block_runs(template, netlist, out)
    jobs = [(key, code) for key in points for code in CODES]
    with ThreadPoolExecutor(max_workers=MODEL_JOBS) as pool:
        rows = list(pool.map(lambda job: model_row(out, trims, points, *job), jobs))

    with open(out / "model_sweep.csv", "w", newline="") as table:
        table.write("# Generated by scripts/model_sweep.py\n")
        writer = csv.DictWriter(table, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    text = summary(rows, trims, time.monotonic() - start)
    (out / "model_sweep.txt").write_text(text)
    print(text, end="")
    return 1 if any(row["status"] != "ok" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
