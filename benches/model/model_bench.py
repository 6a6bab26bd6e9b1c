#!/usr/bin/env python3
"""Cutoff of cf_filter_rnm against the transistor filter at one corner."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# ngspice goes on after many errors, and a failed meas keeps its old value
SIMULATOR_ERROR = re.compile(r"^\s*Error\b|\berror:|failed!|timestep too small|"
                             r"Simulation interrupted|^\s*FATAL\b", re.IGNORECASE)

CUTOFF_FIGURES = ("trim_code", "f3db_mhz")
OPAMP_FIGURES = ("dc_gain_db", "gbw_mhz", "input_pf")
NETWORK_FIGURES = ("r1p_ohm", "r1n_ohm", "r2p_ohm", "r2n_ohm", "r3p_ohm", "r3n_ohm",
                   "c1_code0_pf", "c1_code_pf", "c2_code0_pf", "c2_code_pf",
                   "csum_code0_pf", "csum_code_pf")
MODEL_FIGURES = ("gain_db", "f3db_hz")

RSOURCE_OHM = 1.0e3
CLOAD_F = 2.0e-12
STEP_NS = 1.0


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """Each of names printed once as 'name = number', in a log free of errors."""
    found = {}
    for line in text.splitlines():
        if SIMULATOR_ERROR.search(line):
            raise BenchError(f"the log reports an error: {line.strip()}")
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text_value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            value = float(text_value)
        except ValueError:
            raise BenchError(f"{name} is no number: {text_value}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {text_value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing from the log: " + ", ".join(missing))
    return found


def trim_code(figures):
    code = figures["trim_code"]
    if code != int(code) or not 0 <= code <= 7:
        raise BenchError(f"trim_code {code} is not a code of 0 to 7")
    return int(code)


def step_code(code):
    """The code against which the bank step is taken: the code itself, or 1 at code 0."""
    return code if code > 0 else 1


def model_parameters(opamp, network, code):
    """Model parameters at the code, from the op-amp run and the network run at
    codes 0 and step_code(code)."""
    step = step_code(code)

    def mean_of(name):
        return (network[f"{name}p_ohm"] + network[f"{name}n_ohm"]) / 2

    summing_pf = network["csum_code0_pf"] if code == 0 else network["csum_code_pf"]
    parameters = {
        "A0": 10 ** (opamp["dc_gain_db"] / 20),
        "GBW_HZ": opamp["gbw_mhz"] * 1e6,
        "R1_OHM": mean_of("r1"),
        "R2_OHM": mean_of("r2"),
        "R3_OHM": mean_of("r3"),
        "RSOURCE_OHM": RSOURCE_OHM,
        "C1_BASE_F": network["c1_code0_pf"] * 1e-12,
        "C1_STEP_F": (network["c1_code_pf"] - network["c1_code0_pf"]) / step * 1e-12,
        "C2_BASE_F": network["c2_code0_pf"] * 1e-12,
        "C2_STEP_F": (network["c2_code_pf"] - network["c2_code0_pf"]) / step * 1e-12,
        "CSUM_F": (opamp["input_pf"] + summing_pf) * 1e-12,
        "CLOAD_F": CLOAD_F,
        "STEP_NS": STEP_NS,
    }
    for name, value in parameters.items():
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"model parameter {name} = {value} is not positive")
    return parameters


def write_setup(folder, header, netlist, pdk_root):
    """The run folder's .spiceinit and the include of the corner and the cells."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"no file {path}")
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / f"{name}.osdi").is_file():
            raise BenchError(f"no OSDI model {osdi / name}.osdi")
        lines.append(f"osdi {osdi / name}.osdi")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    (folder / "setup.spice").write_text(
        f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
        ".options reltol=1e-4\n")


def run_deck(folder, deck, names, code=None):
    """Runs a deck of benches/model in the folder and returns its figures."""
    if code is not None:
        (folder / "trim.spice").write_text(f".param code={code}\n")
    log = folder / f"{deck}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(DECKS / f"{deck}.sp")], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice {deck}.sp exited with {result.returncode}, see {log}")
    try:
        return parse_figures(text, names)
    except BenchError as error:
        raise BenchError(f"{deck}.sp: {error}, see {log}") from None


def run_model(folder, parameters, code, with_q=True, name="model"):
    """Compiles the model testbench with the parameters and returns its figures."""
    top = "cf_filter_rnm_tb"
    options = [f"-P{top}.{key}={value!r}" for key, value in parameters.items()]
    options += [f"-P{top}.CODE={code}", f"-P{top}.WITH_Q={1 if with_q else 0}"]
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", *options, "-o", str(binary),
                               str(MODEL / f"{top}.sv"), str(MODEL / "cf_filter_rnm.sv")],
                              capture_output=True, text=True)
    # Icarus warns of a bad -P value and keeps the default, so any message fails
    if compiled.returncode != 0 or compiled.stderr.strip():
        log.write_text(compiled.stderr)
        raise BenchError(f"iverilog failed, see {log}")
    with open(log, "w") as output:
        result = subprocess.run(["vvp", "-n", str(binary)], stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}, see {log}")
    names = MODEL_FIGURES + (("f90_hz", "q") if with_q else ())
    try:
        return parse_figures(text, names)
    except BenchError as error:
        raise BenchError(f"model: {error}, see {log}") from None


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model bench: {missing} is not set", file=sys.stderr)
        return 1

    try:
        folder.mkdir(parents=True, exist_ok=True)
        write_setup(folder, header, netlist, os.environ.get("PDK_ROOT", "/opt/pdk"))

        # transistor filter, trim search at 27 C and 1.2 V, cutoff at the corner
        transistor = run_deck(folder, "cutoff", CUTOFF_FIGURES)
        code = trim_code(transistor)

        # blocks at the corner, with the code found
        opamp = run_deck(folder, "opamp", OPAMP_FIGURES, code)
        network = run_deck(folder, "network", NETWORK_FIGURES, step_code(code))
        parameters = model_parameters(opamp, network, code)

        model = run_model(folder, parameters, code)
    except (BenchError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    model_mhz = model["f3db_hz"] / 1e6
    transistor_mhz = transistor["f3db_mhz"]
    error_pct = 100 * abs(model_mhz - transistor_mhz) / transistor_mhz
    c1 = parameters["C1_BASE_F"] + code * parameters["C1_STEP_F"]
    c2 = parameters["C2_BASE_F"] + code * parameters["C2_STEP_F"]
    figures = [
        ("cutoff_error_pct", error_pct),
        ("model_f3db_mhz", model_mhz),
        ("transistor_f3db_mhz", transistor_mhz),
        ("model_q", model["q"]),
        ("trim_code", code),
        ("a0_db", opamp["dc_gain_db"]),
        ("gbw_mhz", opamp["gbw_mhz"]),
        ("csum_pf", parameters["CSUM_F"] * 1e12),
        ("r1_ohm", parameters["R1_OHM"]),
        ("r2_ohm", parameters["R2_OHM"]),
        ("r3_ohm", parameters["R3_OHM"]),
        ("c1_pf", c1 * 1e12),
        ("c2_pf", c2 * 1e12),
        ("c1_step_pf", parameters["C1_STEP_F"] * 1e12),
        ("c2_step_pf", parameters["C2_STEP_F"] * 1e12),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
