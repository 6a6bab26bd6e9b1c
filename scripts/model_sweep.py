#!/usr/bin/env python3
"""Model cutoff at every trim code over process, supply and temperature, in every mode.

usage: model_sweep.py TEMPLATE_DIR OUT_DIR

TEMPLATE_DIR holds header.spice and cells.spice of a signoff run of the model
bench at tt. Each process corner and mode gets the transistor trim search at
27 C and 1.2 V. Each of its supply and temperature points gets the network run
at every code for each bw, and the op-amp run at the trimmed code of each mode.
The model then runs at every code and mode with the parameters of its own point.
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
MODES = ((0, 0), (0, 1), (1, 0), (1, 1))
TRIM_VDD = 1.2
TRIM_TEMP = 27
CUTOFF_RANGE_MHZ = {0: (1.84, 2.16), 1: (0.92, 1.08)}
BLOCK_JOBS = 2
MODEL_JOBS = 2

TRIM_LINE = re.compile(r"^trim code (\S+) f3db_hz (\S+)\s*$")
NETWORK_CODE = re.compile(r"^\s*network_code\s*=\s*(\S+)\s*$")


class SweepError(Exception):
    pass


def mode_name(mode):
    return f"bw{mode[0]}_order{mode[1]}"


def mode_dict(mode):
    return {"bw": mode[0], "order": mode[1]}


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


def network_blocks(text, codes):
    """Network figures of each code from a run of the network deck over codes."""
    blocks = {}
    current = None
    for line in text.splitlines():
        match = NETWORK_CODE.match(line)
        if match:
            try:
                current = int(match.group(1))
            except ValueError:
                raise SweepError(f"unreadable network code: {line.strip()}") from None
            if current not in codes or current in blocks:
                raise SweepError(f"unexpected network code: {line.strip()}")
            blocks[current] = []
        elif current is not None:
            blocks[current].append(line)
    missing = [code for code in codes if code not in blocks]
    if missing:
        raise SweepError("the network run gives no block for code " + ", ".join(map(str, missing)))
    return {code: bench.parse_figures("\n".join(lines), bench.NETWORK_FIGURES)
            for code, lines in blocks.items()}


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


def trim_run(template, netlist, out, process, mode):
    mos, passives = process.split("_")
    try:
        folder = out / process / mode_name(mode) / "trim"
        prepare(folder, corner_header(template, mos, passives, TRIM_VDD, TRIM_TEMP), netlist)
        with open(folder / ".spiceinit", "a") as init:
            init.write("set trim_every_code\n")
        figures = bench.run_deck(folder, "cutoff", bench.CUTOFF_FIGURES, mode_dict(mode))
        code = bench.trim_code(figures)
        log = (folder / "cutoff.log").read_text(errors="replace")
        result = {"code": code, "hertz": trim_frequencies(log)}
    except (bench.BenchError, SweepError, OSError) as error:
        result = {"error": f"trim search: {error}"}
    print(f"{process} {mode_name(mode)} trim: {result.get('code', result.get('error'))}", flush=True)
    return result


def network_run(template, netlist, out, point, bw):
    process, vdd, temp = point
    mos, passives = process.split("_")
    folder = out / process / f"{vdd}V_{temp}C" / f"network_bw{bw}"
    try:
        prepare(folder, corner_header(template, mos, passives, vdd, temp), netlist)
        text = bench.run_deck(folder, "network", None, {"bw": bw, "order": 0}, CODES[1], CODES[-1])
        return {"codes": network_blocks(text, CODES[1:])}
    except (bench.BenchError, SweepError, OSError) as error:
        return {"error": f"network: {error}"}


def opamp_run(template, netlist, out, point, mode, code):
    process, vdd, temp = point
    mos, passives = process.split("_")
    folder = out / process / f"{vdd}V_{temp}C" / f"opamp_{mode_name(mode)}"
    try:
        prepare(folder, corner_header(template, mos, passives, vdd, temp), netlist)
        return {"figures": bench.run_deck(folder, "opamp", bench.OPAMP_FIGURES, mode_dict(mode), code)}
    except (bench.BenchError, SweepError, OSError) as error:
        return {"error": f"op-amp: {error}"}


def block_runs(template, netlist, out):
    """Transistor trim searches, then the network and op-amp runs of every point."""
    trims = {}
    with ThreadPoolExecutor(max_workers=BLOCK_JOBS) as pool:
        jobs = {(process, mode): pool.submit(trim_run, template, netlist, out, process, mode)
                for process in (f"{mos}_{passives}" for mos, passives in PROCESSES) for mode in MODES}
        trims = {key: job.result() for key, job in jobs.items()}

    points = [(f"{mos}_{passives}", vdd, temp) for mos, passives in PROCESSES
              for vdd in SUPPLIES for temp in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=BLOCK_JOBS) as pool:
        network_jobs = {(point, bw): pool.submit(network_run, template, netlist, out, point, bw)
                        for point in points for bw in (0, 1)}
        opamp_jobs = {(point, mode): pool.submit(opamp_run, template, netlist, out, point, mode,
                                                 trims[(point[0], mode)]["code"])
                      for point in points for mode in MODES if "code" in trims[(point[0], mode)]}
        networks = {key: job.result() for key, job in network_jobs.items()}
        opamps = {key: job.result() for key, job in opamp_jobs.items()}
    for point, mode in ((point, mode) for point in points for mode in MODES):
        if (point, mode) not in opamps:
            opamps[(point, mode)] = {"error": "no trim code"}
    return trims, networks, opamps


def model_row(out, trims, networks, opamps, key, code):
    point, mode = key
    process, vdd, temp = point
    mos, passives = process.split("_")
    row = {"process": mos, "passives": passives, "bw": mode[0], "order": mode[1], "vdd_v": vdd,
           "temp_c": temp, "code": code, "trimmed": "", "model_f3db_mhz": "", "transistor_f3db_mhz": "",
           "error_pct": "", "a0_db": "", "gbw_mhz": "", "csum_pf": "", "r1a_ohm": "", "r1b_ohm": "",
           "r2_ohm": "", "r3_ohm": "", "c1_pf": "", "c2_pf": "", "c3_pf": "", "status": "ok"}
    trim = trims[(process, mode)]
    if "code" in trim:
        row["trimmed"] = "yes" if code == trim["code"] else ""
    opamp = opamps[key]
    network = networks[(point, mode[0])]
    step = bench.step_code(code)
    for block in (opamp, network):
        if "error" in block:
            row["status"] = f"failed: {block['error']}"
            return row
    try:
        parameters = bench.model_parameters(opamp["figures"], network["codes"][step], code, mode_dict(mode))
        folder = out / process / f"{vdd}V_{temp}C" / f"model_{mode_name(mode)}"
        folder.mkdir(parents=True, exist_ok=True)
        figures = bench.run_model(folder, parameters, code, with_q=False, name=f"code{code}",
                                  bw=mode[0], order=mode[1])
    except (bench.BenchError, OSError) as error:
        row["status"] = f"failed: model: {error}"
        return row

    model_mhz = figures["f3db_hz"] / 1e6
    band = "_BW" if mode[0] else ""
    c1, c2, c3 = bench.capacitors_at(parameters, code, mode_dict(mode))
    row.update({
        "model_f3db_mhz": f"{model_mhz:.4f}",
        "a0_db": f"{opamp['figures']['dc_gain_db']:.2f}",
        "gbw_mhz": f"{opamp['figures']['gbw_mhz']:.2f}",
        "csum_pf": f"{parameters['CSUM_F'] * 1e12:.3f}",
        "r1a_ohm": f"{parameters[f'R1A{band}_OHM']:.1f}",
        "r1b_ohm": f"{parameters[f'R1B{band}_OHM']:.1f}",
        "r2_ohm": f"{parameters[f'R2{band}_OHM']:.1f}",
        "r3_ohm": f"{parameters[f'R3{band}_OHM']:.1f}",
        "c1_pf": f"{c1 * 1e12:.4f}",
        "c2_pf": f"{c2 * 1e12:.4f}",
        "c3_pf": "" if c3 is None else f"{c3 * 1e12:.4f}",
    })
    if vdd == TRIM_VDD and temp == TRIM_TEMP and "hertz" in trim:
        transistor_mhz = trim["hertz"][code] / 1e6
        row["transistor_f3db_mhz"] = f"{transistor_mhz:.4f}"
        row["error_pct"] = f"{100 * (model_mhz - transistor_mhz) / transistor_mhz:+.3f}"
    return row


def summary(rows, trims, seconds):
    lines = ["Model cutoff sweep (generated by scripts/model_sweep.py)", ""]
    for mode in MODES:
        low, high = CUTOFF_RANGE_MHZ[mode[0]]
        for mos, passives in PROCESSES:
            process = f"{mos}_{passives}"
            trim = trims[(process, mode)]
            lines.append(f"bw {mode[0]}, order {mode[1]}, {mos} with {passives} passives: "
                         + (f"trim code {trim['code']}" if "code" in trim else trim["error"]))
            lines.append("model f3db in MHz, * marks the trimmed code")
            lines.append("  vdd  temp " + "".join(f"{code:>9}" for code in CODES))
            own = [row for row in rows if row["process"] == mos and (row["bw"], row["order"]) == mode]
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
                inside = low <= trimmed[0] and trimmed[1] <= high
                lines.append(f"trimmed code over supply and temperature: {trimmed[0]:.3f} to "
                             f"{trimmed[1]:.3f} MHz, {'inside' if inside else 'outside'} "
                             f"{low} to {high} MHz")
            lines.append("")
    failed = [row for row in rows if row["status"] != "ok"]
    lines.append(f"{len(rows)} points, {len(failed)} failed, {seconds / 60:.1f} minutes")
    for row in failed:
        lines.append(f"failed: bw {row['bw']} order {row['order']} {row['process']} {row['vdd_v']} V "
                     f"{row['temp_c']} C code {row['code']}: {row['status']}")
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

    trims, networks, opamps = block_runs(template, netlist, out)
    print(f"blocks done in {(time.monotonic() - start) / 60:.1f} minutes", flush=True)
    jobs = [(key, code) for key in opamps for code in CODES]
    with ThreadPoolExecutor(max_workers=MODEL_JOBS) as pool:
        rows = list(pool.map(lambda job: model_row(out, trims, networks, opamps, *job), jobs))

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
