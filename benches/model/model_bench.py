#!/usr/bin/env python3
"""Cutoff of cf_filter_rnm against the transistor filter at one corner and mode."""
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
RESISTORS = ("r1a", "r1b", "r2", "r3")
SIDES = ("p", "n")
NETWORK_FIGURES = (
    tuple(f"{name}{side}{band}_ohm" for band in ("", "_bw") for name in RESISTORS for side in SIDES)
    + ("rcmp_ohm", "rcmn_ohm")
    + tuple(f"{name}_order{order}_{code}_pf" for name in ("c1", "c2", "csum")
            for order in (0, 1) for code in ("code0", "code"))
    + ("c3_order1_code0_pf", "c3_order1_code_pf"))
MODEL_FIGURES = ("gain_db", "f3db_hz")

CUTOFF_HZ = {0: 2.0e6, 1: 1.0e6}
RSOURCE_OHM = 1.0e3
CLOAD_F = 2.0e-12
STEP_NS = 1.0

# Every parameter of cf_filter_rnm, in the order printed
PARAMETERS = ("A0", "GBW_HZ", "RSOURCE_OHM", "R1A_OHM", "R1B_OHM", "R2_OHM", "R3_OHM",
              "R1A_BW_OHM", "R1B_BW_OHM", "R2_BW_OHM", "R3_BW_OHM", "C1_BASE_F", "C1_STEP_F",
              "C1_ORDER_BASE_F", "C1_ORDER_STEP_F", "C2_BASE_F", "C2_STEP_F", "C2_SECOND_BASE_F",
              "C2_SECOND_STEP_F", "C3_BASE_F", "C3_STEP_F", "CSUM_F", "CLOAD_F", "STEP_NS")


class BenchError(Exception):
    pass


def check_log(text):
    for line in text.splitlines():
        if SIMULATOR_ERROR.search(line):
            raise BenchError(f"the log reports an error: {line.strip()}")


def parse_figures(text, names):
    """Each of names printed once as 'name = number', in a log free of errors."""
    check_log(text)
    found = {}
    for line in text.splitlines():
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


def mode_of(environment):
    """bw and order from SIGNOFF_BW and SIGNOFF_ORDER; unset means 0."""
    mode = {}
    for name in ("bw", "order"):
        text = environment.get(f"SIGNOFF_{name.upper()}", "0").strip()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"SIGNOFF_{name.upper()} is no number: '{text}'") from None
        if value not in (0.0, 1.0):
            raise BenchError(f"SIGNOFF_{name.upper()} is {text}, not 0 or 1")
        mode[name] = int(value)
    return mode


def trim_code(figures):
    code = figures["trim_code"]
    if code != int(code) or not 0 <= code <= 7:
        raise BenchError(f"trim_code {code} is not a code of 0 to 7")
    return int(code)


def step_code(code):
    """The code against which the bank step is taken: the code itself, or 1 at code 0."""
    return code if code > 0 else 1


def model_parameters(opamp, network, code, mode):
    """Model parameters at the code, from the op-amp run in the mode and the
    network run at codes 0 and step_code(code)."""
    step = step_code(code)

    def resistor(name, band=""):
        return (network[f"{name}p{band}_ohm"] + network[f"{name}n{band}_ohm"]) / 2

    def capacitor(name, order, at_code):
        return network[f"{name}_order{order}_{'code' if at_code else 'code0'}_pf"] * 1e-12

    def base_and_step(name, order):
        base = capacitor(name, order, False)
        return base, (capacitor(name, order, True) - base) / step

    # Each part that order switches is the difference of the two orders' runs
    c1_base, c1_step = base_and_step("c1", 0)
    c1_third_base, c1_third_step = base_and_step("c1", 1)
    c2_base, c2_step = base_and_step("c2", 1)
    c2_second_base, c2_second_step = base_and_step("c2", 0)
    c3_base, c3_step = base_and_step("c3", 1)
    summing = capacitor("csum", mode["order"], code > 0)

    # The cmref divider loads the input, so the source seen by R1a is 1 kohm
    # in parallel with it.
    input_load = resistor("rcm")
    try:
        parameters = {
            "A0": 10 ** (opamp["dc_gain_db"] / 20),
            "GBW_HZ": opamp["gbw_mhz"] * 1e6,
            "RSOURCE_OHM": 1 / (1 / RSOURCE_OHM + 1 / input_load),
            "R1A_OHM": resistor("r1a"),
            "R1B_OHM": resistor("r1b"),
            "R2_OHM": resistor("r2"),
            "R3_OHM": resistor("r3"),
            "R1A_BW_OHM": resistor("r1a", "_bw"),
            "R1B_BW_OHM": resistor("r1b", "_bw"),
            "R2_BW_OHM": resistor("r2", "_bw"),
            "R3_BW_OHM": resistor("r3", "_bw"),
            "C1_BASE_F": c1_base,
            "C1_STEP_F": c1_step,
            "C1_ORDER_BASE_F": c1_third_base - c1_base,
            "C1_ORDER_STEP_F": c1_third_step - c1_step,
            "C2_BASE_F": c2_base,
            "C2_STEP_F": c2_step,
            "C2_SECOND_BASE_F": c2_second_base - c2_base,
            "C2_SECOND_STEP_F": c2_second_step - c2_step,
            "C3_BASE_F": c3_base,
            "C3_STEP_F": c3_step,
            "CSUM_F": opamp["input_pf"] * 1e-12 + summing,
            "CLOAD_F": CLOAD_F,
            "STEP_NS": STEP_NS,
        }
    except ZeroDivisionError:
        raise BenchError("a resistor of the network reads zero") from None

    # Parameters that the mode does not use must be positive too, because the
    # model checks them all and a sign error shows a swapped run.
    for name in PARAMETERS:
        value = parameters[name]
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


def run_deck(folder, deck, names, mode, code=None, last_code=None):
    """Runs a deck of benches/model in the folder, in the mode, and returns its
    figures, or its log's text where names is None. The network deck runs every
    code from code to last_code."""
    (folder / "mode.spice").write_text(f".param bw={mode['bw']} order={mode['order']}\n")
    if code is not None:
        last = code if last_code is None else last_code
        (folder / "trim.spice").write_text(f".param code={code} last_code={last}\n")
    # ngspice's notes on stderr would land inside buffered stdout lines, so the
    # two are kept apart and only stdout is read for figures.
    log = folder / f"{deck}.log"
    result = subprocess.run(["ngspice", "-b", str(DECKS / f"{deck}.sp")], cwd=folder,
                            capture_output=True, text=True, errors="replace")
    log.write_text(result.stdout + "\n* stderr\n" + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice {deck}.sp exited with {result.returncode}, see {log}")
    try:
        check_log(result.stderr)
        if names is None:
            check_log(result.stdout)
            return result.stdout
        return parse_figures(result.stdout, names)
    except BenchError as error:
        raise BenchError(f"{deck}.sp: {error}, see {log}") from None


def run_model(folder, parameters, code, with_q=True, name="model", bw=0, order=0):
    """Compiles the model testbench with the parameters and returns its figures."""
    top = "cf_filter_rnm_tb"
    options = [f"-P{top}.{key}={value!r}" for key, value in parameters.items()]
    options += [f"-P{top}.CODE={code}", f"-P{top}.BW={bw}", f"-P{top}.ORDER={order}",
                f"-P{top}.WITH_Q={1 if with_q else 0}"]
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


def capacitors_at(parameters, code, mode):
    """C1, C2 and C3 of the mode at the code, in farads; C3 is None in second order."""
    def at(name):
        return parameters[f"{name}_BASE_F"] + code * parameters[f"{name}_STEP_F"]

    if mode["order"]:
        return at("C1") + at("C1_ORDER"), at("C2"), at("C3")
    return at("C1"), at("C2") + at("C2_SECOND"), None


def parameter_figures(parameters):
    """Every model parameter as a figure: farads in pF, GBW in MHz."""
    figures = []
    for name in PARAMETERS:
        value = parameters[name]
        if name.endswith("_F"):
            figures.append((name[:-2].lower() + "_pf", value * 1e12))
        elif name == "GBW_HZ":
            figures.append(("gbw_mhz", value / 1e6))
        else:
            figures.append((name.lower(), value))
    return figures


def measure(folder, mode):
    """Transistor cutoff, block runs and model in the mode; returns the figures."""
    # transistor filter, trim search at 27 C and 1.2 V, cutoff at the corner
    transistor = run_deck(folder, "cutoff", CUTOFF_FIGURES, mode)
    code = trim_code(transistor)

    # blocks at the corner, with the code found
    opamp = run_deck(folder, "opamp", OPAMP_FIGURES, mode, code)
    network = run_deck(folder, "network", NETWORK_FIGURES, mode, step_code(code))
    parameters = model_parameters(opamp, network, code, mode)

    # The -90 degree point gives Q only in second order
    second = mode["order"] == 0
    model = run_model(folder, parameters, code, with_q=second, bw=mode["bw"], order=mode["order"])

    model_mhz = model["f3db_hz"] / 1e6
    transistor_mhz = transistor["f3db_mhz"]
    c1, c2, c3 = capacitors_at(parameters, code, mode)
    band = "_BW" if mode["bw"] else ""
    figures = [
        ("cutoff_error_pct", 100 * abs(model_mhz - transistor_mhz) / transistor_mhz),
        ("model_f3db_mhz", model_mhz),
        ("transistor_f3db_mhz", transistor_mhz),
        ("target_mhz", CUTOFF_HZ[mode["bw"]] / 1e6),
        ("bw", mode["bw"]),
        ("order", mode["order"]),
        ("trim_code", code),
    ]
    if second:
        figures.append(("model_q", model["q"]))
    figures += [
        ("a0_db", opamp["dc_gain_db"]),
        ("input_pf", opamp["input_pf"]),
        ("input_load_ohm", (network["rcmp_ohm"] + network["rcmn_ohm"]) / 2),
        ("mode_r1a_ohm", parameters[f"R1A{band}_OHM"]),
        ("mode_r1b_ohm", parameters[f"R1B{band}_OHM"]),
        ("mode_r2_ohm", parameters[f"R2{band}_OHM"]),
        ("mode_r3_ohm", parameters[f"R3{band}_OHM"]),
        ("c1_pf", c1 * 1e12),
        ("c2_pf", c2 * 1e12),
    ]
    if c3 is not None:
        figures.append(("c3_pf", c3 * 1e12))
    return figures + parameter_figures(parameters)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model bench: {missing} is not set", file=sys.stderr)
        return 1

    try:
        mode = mode_of(os.environ)
        folder.mkdir(parents=True, exist_ok=True)
        write_setup(folder, header, netlist, os.environ.get("PDK_ROOT", "/opt/pdk"))
        figures = measure(folder, mode)
    except (BenchError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
