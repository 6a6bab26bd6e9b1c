#!/usr/bin/env python3
"""Known-answer tests of cf_filter_rnm, of the model bench and of the model sweep."""
import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "tests"))
sys.path.insert(0, str(root / "benches" / "model"))
sys.path.insert(0, str(root / "scripts"))
from tally import Tally  # noqa: E402
import model_bench as bench  # noqa: E402
import model_sweep as sweep  # noqa: E402

cases = root / "tests" / "cases"
work = root / "build" / "model" / "tests"
pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
tally = Tally()

IDEAL = {"A0": 1e9, "GBW_HZ": 1e15}

# Butterworth at every code: R1 + RSOURCE = R2 = 2 R3 and C1 = 4 C2
BUTTERWORTH = {
    "R1_OHM": 10.0e3, "R2_OHM": 11.0e3, "R3_OHM": 5.5e3, "RSOURCE_OHM": 1.0e3,
    "C1_BASE_F": 16.0e-12, "C1_STEP_F": 1.2e-12, "C2_BASE_F": 4.0e-12, "C2_STEP_F": 0.3e-12,
    "CSUM_F": 0.0, "CLOAD_F": 2.0e-12, "STEP_NS": 1.0,
}

# The design's own values at tt, Q near 0.68
DESIGN = {
    "R1_OHM": 10152.7, "R2_OHM": 11253.7, "R3_OHM": 5598.78, "RSOURCE_OHM": 1.0e3,
    "C1_BASE_F": 14.9803e-12, "C1_STEP_F": 1.21597e-12, "C2_BASE_F": 4.02382e-12,
    "C2_STEP_F": 0.326927e-12, "CSUM_F": 0.0, "CLOAD_F": 2.0e-12, "STEP_NS": 1.0,
}


def capacitors(parameters, code):
    return (parameters["C1_BASE_F"] + code * parameters["C1_STEP_F"],
            parameters["C2_BASE_F"] + code * parameters["C2_STEP_F"])


def natural(parameters, code):
    """f0 and Q of the half circuit with an ideal op-amp."""
    r1 = parameters["RSOURCE_OHM"] + parameters["R1_OHM"]
    r2, r3 = parameters["R2_OHM"], parameters["R3_OHM"]
    c1, c2 = capacitors(parameters, code)
    omega = 1 / math.sqrt(r2 * r3 * c1 * c2)
    return omega / (2 * math.pi), omega * c1 / (1 / r1 + 1 / r2 + 1 / r3)


def fall_3db(f0, q):
    """The -3.000 dB point of a second-order low-pass, as the benches read it."""
    level = 10 ** (3 / 10)
    b = 1 / q ** 2 - 2
    u = (-b + math.sqrt(b * b - 4 * (1 - level))) / 2
    return f0 * math.sqrt(u)


def response(parameters, code, hertz):
    """Half-circuit response by nodal analysis, op-amp of one pole, CSUM on the
    summing node."""
    s = 2j * math.pi * hertz
    gain = parameters["A0"] / (1 + s * parameters["A0"] / (2 * math.pi * parameters["GBW_HZ"]))
    r1 = parameters["RSOURCE_OHM"] + parameters["R1_OHM"]
    r2, r3 = parameters["R2_OHM"], parameters["R3_OHM"]
    c1, c2 = capacitors(parameters, code)
    out = 1.0
    summing = -out / gain
    node_a = summing + r3 * (s * c2 * (summing - out) + s * parameters["CSUM_F"] * summing)
    source = node_a + r1 * ((node_a - out) / r2 + (node_a - summing) / r3 + s * c1 * node_a)
    return -out / source


def analytic_3db(parameters, code):
    reference = abs(response(parameters, code, 10e3)) * 10 ** (-3 / 20)
    low, high = 1e5, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(response(parameters, code, middle)) >= reference:
            low = middle
        else:
            high = middle
    return low


def close(value, expected, relative):
    return abs(value - expected) <= relative * abs(expected)


def run_model(name, parameters, code, with_q=True):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return bench.run_model(folder, parameters, code, with_q=with_q, name=name)
    except bench.BenchError as error:
        tally.check(f"{name}: model runs", False, str(error))
        return None


def expect_failure(name, action):
    try:
        action()
    except (bench.BenchError, sweep.SweepError) as error:
        tally.check(name, True, str(error).splitlines()[0][:120])
        return
    tally.check(name, False, "no error raised")


# Model against the formulas

def test_butterworth():
    for code in (1, 6):
        parameters = {**IDEAL, **BUTTERWORTH}
        figures = run_model(f"butterworth_code{code}", parameters, code)
        if figures is None:
            continue
        f0, q = natural(parameters, code)
        tally.check(f"Butterworth code {code}: Q of the values is 0.7071", close(q, 0.5 ** 0.5, 1e-9))
        tally.check(f"Butterworth code {code}: f3db against f0 {f0:.0f} Hz",
                    close(figures["f3db_hz"], fall_3db(f0, q), 1e-3)
                    and close(figures["f3db_hz"], f0, 2e-3), f"{figures['f3db_hz']:.0f} Hz")
        tally.check(f"Butterworth code {code}: -90 degrees at f0", close(figures["f90_hz"], f0, 1e-3),
                    f"{figures['f90_hz']:.0f} Hz")
        tally.check(f"Butterworth code {code}: Q", close(figures["q"], q, 5e-3), f"{figures['q']:.4f}")
        tally.check(f"Butterworth code {code}: passband gain 0 dB", abs(figures["gain_db"]) < 1e-3,
                    f"{figures['gain_db']:.5f} dB")


def test_design_values():
    parameters = {**IDEAL, **DESIGN}
    figures = run_model("design_ideal", parameters, 3)
    if figures is None:
        return
    f0, q = natural(parameters, 3)
    expected_gain = 20 * math.log10(DESIGN["R2_OHM"] / (DESIGN["R1_OHM"] + DESIGN["RSOURCE_OHM"]))
    tally.check("design values, ideal op-amp: f3db", close(figures["f3db_hz"], fall_3db(f0, q), 1e-3),
                f"{figures['f3db_hz']:.0f} Hz against {fall_3db(f0, q):.0f}")
    tally.check("design values, ideal op-amp: Q", close(figures["q"], q, 5e-3),
                f"{figures['q']:.4f} against {q:.4f}")
    tally.check("design values, ideal op-amp: gain R2/R1", abs(figures["gain_db"] - expected_gain) < 1e-3,
                f"{figures['gain_db']:.5f} dB against {expected_gain:.5f}")


def test_finite_opamp():
    # one pole and the summing-node load, against nodal analysis
    for name, csum in (("one_pole", 0.0), ("one_pole_csum", 5.5e-12)):
        parameters = {**DESIGN, "A0": 1882.0, "GBW_HZ": 83e6, "CSUM_F": csum}
        figures = run_model(name, parameters, 3, with_q=False)
        if figures is None:
            continue
        expected = analytic_3db(parameters, 3)
        tally.check(f"op-amp of 83 MHz, CSUM {csum * 1e12:.1f} pF: f3db against nodal analysis",
                    close(figures["f3db_hz"], expected, 1e-3),
                    f"{figures['f3db_hz']:.0f} Hz against {expected:.0f}")


def test_droop():
    # GBW in a shuffled order, so the check does not rest on the run order
    results = {}
    for gbw in (100e6, 400e6, 50e6):
        parameters = {**DESIGN, "A0": 2000.0, "GBW_HZ": gbw}
        figures = run_model(f"gbw_{gbw / 1e6:.0f}mhz", parameters, 3)
        if figures is None:
            return
        results[gbw] = figures
    ordered = [results[gbw] for gbw in sorted(results, reverse=True)]
    f3db = [figures["f3db_hz"] for figures in ordered]
    q = [figures["q"] for figures in ordered]
    tally.check("f3db falls as GBW falls (400, 100, 50 MHz)", f3db[0] > f3db[1] > f3db[2],
                ", ".join(f"{value / 1e6:.4f}" for value in f3db))
    tally.check("Q rises as GBW falls (400, 100, 50 MHz)", q[0] < q[1] < q[2],
                ", ".join(f"{value:.4f}" for value in q))
    f0, q_ideal = natural({**IDEAL, **DESIGN}, 3)
    tally.check("GBW of 400 MHz droops less than 1 %",
                0 < 1 - f3db[0] / fall_3db(f0, q_ideal) < 0.01, f"{f3db[0] / fall_3db(f0, q_ideal):.4f}")


def test_modes():
    parameters = {**DESIGN, "A0": 1882.0, "GBW_HZ": 83e6, "CSUM_F": 5.5e-12}
    folder = work / "modes"
    folder.mkdir(parents=True, exist_ok=True)
    top = "cf_filter_rnm_modes_tb"
    options = [f"-P{top}.{key}={value!r}" for key, value in parameters.items()] + [f"-P{top}.CODE=3"]
    binary = folder / "modes.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *options, "-o", str(binary),
                               str(root / "model" / f"{top}.sv"),
                               str(root / "model" / "cf_filter_rnm.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        tally.check("modes testbench compiles", False, compiled.stderr.strip()[:200])
        return
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    names = [f"{state}_{kind}" for state in ("sleep", "reset", "reset_awake", "awake", "recovered",
                                              "resleep") for kind in ("diff_v", "cm_v")]
    try:
        figures = bench.parse_figures(result.stdout, names + ["release_first_diff_v", "unknown_is_nan"])
    except bench.BenchError as error:
        tally.check("modes testbench prints its figures", False, str(error))
        return

    # DC with the input at 0.5 V CM and 0.3 V differential
    g1 = 1 / (parameters["R1_OHM"] + parameters["RSOURCE_OHM"])
    g2 = 1 / parameters["R2_OHM"]
    awake = 0.3 * parameters["A0"] * g1 / (g1 + g2 * (1 + parameters["A0"]))
    expected = {"sleep": -0.3, "reset": 0.0, "reset_awake": 0.0, "awake": awake, "recovered": awake,
                "resleep": -0.3}
    for state, value in expected.items():
        tally.check(f"{state}: differential output {value:+.6f} V",
                    abs(figures[f"{state}_diff_v"] - value) < 1e-6, f"{figures[f'{state}_diff_v']:+.9f}")
        tally.check(f"{state}: output common mode at the input's 0.5 V",
                    abs(figures[f"{state}_cm_v"] - 0.5) < 1e-9)
    tally.check("reset release starts from zero", abs(figures["release_first_diff_v"]) < 0.01,
                f"{figures['release_first_diff_v']:+.6f}")
    tally.check("unknown code gives NaN outputs", figures["unknown_is_nan"] == 1)


def test_model_bad_parameters():
    good = {**IDEAL, **BUTTERWORTH}
    missing = {key: value for key, value in good.items() if key != "CSUM_F"}
    folder = work / "bad"
    folder.mkdir(parents=True, exist_ok=True)
    expect_failure("model without CSUM_F fails", lambda: bench.run_model(folder, missing, 3, name="missing"))
    expect_failure("model with A0 'abc' fails",
                   lambda: bench.run_model(folder, {**good, "A0": "abc"}, 3, name="garbled"))
    expect_failure("model with negative R2 fails",
                   lambda: bench.run_model(folder, {**good, "R2_OHM": -11e3}, 3, name="negative"))
    expect_failure("model at code 8 fails", lambda: bench.run_model(folder, good, 8, name="code8"))


# Parsers and parameters

def test_parsers():
    known = (cases / "model_cutoff_tt.txt").read_text()
    figures = bench.parse_figures(known, bench.CUTOFF_FIGURES)
    tally.check("cutoff log: trim_code 3 and f3db_mhz 1.99656",
                figures == {"trim_code": 3.0, "f3db_mhz": 1.99656}, str(figures))
    hertz = sweep.trim_frequencies(known)
    tally.check("cutoff log: eight trim cutoffs, 2.49777 MHz at code 0 and 1.57676 MHz at code 7",
                len(hertz) == 8 and hertz[0] == 2.49777e6 and hertz[7] == 1.57676e6, str(hertz))
    for name, reason in (("model_cutoff_no_f3db.txt", "no f3db_mhz"),
                         ("model_cutoff_garbled.txt", "f3db_mhz garbled"),
                         ("model_cutoff_error.txt", "an ngspice error"),
                         ("model_cutoff_twice.txt", "f3db_mhz printed twice")):
        text = (cases / name).read_text()
        expect_failure(f"cutoff log with {reason} fails", lambda: bench.parse_figures(text, bench.CUTOFF_FIGURES))
    text = (cases / "model_cutoff_no_code5.txt").read_text()
    expect_failure("trim search without code 5 fails", lambda: sweep.trim_frequencies(text))
    expect_failure("missing log fails", lambda: bench.parse_figures("", bench.OPAMP_FIGURES))
    expect_failure("trim code 3.5 fails", lambda: bench.trim_code({"trim_code": 3.5}))
    expect_failure("trim code 8 fails", lambda: bench.trim_code({"trim_code": 8.0}))


def test_parameters():
    opamp = {"dc_gain_db": 60.0, "gbw_mhz": 80.0, "input_pf": 4.0}
    network = {"r1p_ohm": 10000.0, "r1n_ohm": 10400.0, "r2p_ohm": 11000.0, "r2n_ohm": 11000.0,
               "r3p_ohm": 5500.0, "r3n_ohm": 5600.0, "c1_code0_pf": 14.8, "c1_code_pf": 18.4,
               "c2_code0_pf": 4.0, "c2_code_pf": 4.99, "csum_code0_pf": 0.02, "csum_code_pf": 0.05}
    parameters = bench.model_parameters(opamp, network, 3)
    expected = {"A0": 1000.0, "GBW_HZ": 80e6, "R1_OHM": 10200.0, "R2_OHM": 11000.0, "R3_OHM": 5550.0,
                "C1_BASE_F": 14.8e-12, "C1_STEP_F": 1.2e-12, "C2_BASE_F": 4.0e-12, "C2_STEP_F": 0.33e-12,
                "CSUM_F": 4.05e-12}
    tally.check("parameters at code 3", all(close(parameters[key], value, 1e-9)
                                            for key, value in expected.items()), str(parameters))
    at_zero = bench.model_parameters(opamp, network, 0)
    tally.check("parameters at code 0: step against code 1, CSUM at code 0",
                close(at_zero["C1_STEP_F"], 3.6e-12, 1e-9) and close(at_zero["CSUM_F"], 4.02e-12, 1e-9))
    swapped = {**network, "c1_code0_pf": 18.4, "c1_code_pf": 14.8}
    expect_failure("codes swapped in the network run fail", lambda: bench.model_parameters(opamp, swapped, 3))


def test_sweep_helpers():
    template = (cases / "model_header_tt.spice").read_text()
    header = sweep.corner_header(template, "ss", "wcs", 1.14, -20)
    lines = header.splitlines()
    tally.check("slow header: ss, wcs, 1.14 V, -20 C",
                any(line.endswith("cornerMOSlv.lib mos_ss") for line in lines)
                and any(line.endswith("cornerMOShv.lib mos_ss") for line in lines)
                and any(line.endswith("cornerRES.lib res_wcs") for line in lines)
                and any(line.endswith("cornerCAP.lib cap_wcs") for line in lines)
                and any(line.endswith("cornerDIO.lib dio_ss") for line in lines)
                and ".temp -20" in lines and ".param vdd=1.14" in lines
                and "mos_tt" not in header and "typ" not in header)
    text = (cases / "model_header_no_temp.spice").read_text()
    expect_failure("header without .temp fails", lambda: sweep.corner_header(text, "ss", "wcs", 1.14, -20))
    tally.check("range of 2.1, 1.9, 2.0", sweep.value_range([2.1, 1.9, 2.0]) == (1.9, 2.1))
    tally.check("range of 1.9, 2.1, 2.0", sweep.value_range([1.9, 2.1, 2.0]) == (1.9, 2.1))
    tally.check("range skips missing values", sweep.value_range([None, 2.0, None]) == (2.0, 2.0))
    tally.check("range of nothing is None", sweep.value_range([None]) is None)


# Block decks and the whole bench on ideal cells

def bench_environment(name, netlist, header=None):
    folder = work / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if header is None:
        header = folder / "header.spice"
        corner = (cases / "model_header_tt.spice").read_text().replace("/opt/pdk", str(pdk_root))
        header.write_text(corner)
    environment = {**os.environ, "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist)}
    return folder, environment


def run_bench(environment):
    result = subprocess.run(["bash", str(root / "benches" / "model.sh")], cwd=root, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = bench.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def test_bench_on_ideal_cells():
    cells = cases / "model_cells_ideal.spice"
    folder, environment = bench_environment("ideal_cells", cells)
    result, figures = run_bench(environment)
    if result.returncode != 0:
        tally.check("bench on ideal cells runs", False, result.stderr.strip()[-300:])
        return
    code = int(figures["trim_code"])
    tally.check("op-amp deck: A0 66.02 dB", abs(figures["a0_db"] - 66.0206) < 0.01, f"{figures['a0_db']}")
    tally.check("op-amp deck: unity gain at 80 MHz", close(figures["gbw_mhz"], 80.0, 2e-3), f"{figures['gbw_mhz']}")
    tally.check("op-amp deck: 4.0 pF on the summing node", close(figures["csum_pf"], 4.0, 2e-3), f"{figures['csum_pf']}")
    tally.check("network deck: R1, R2, R3 of 10.2k, 11.3k, 5.6k",
                close(figures["r1_ohm"], 10.2e3, 1e-4) and close(figures["r2_ohm"], 11.3e3, 1e-4)
                and close(figures["r3_ohm"], 5.6e3, 1e-4))
    tally.check(f"network deck: C1 and C2 at code {code}",
                close(figures["c1_pf"], 14.8 + 1.2 * code, 1e-3) and close(figures["c2_pf"], 4.0 + 0.33 * code, 1e-3),
                f"{figures['c1_pf']} and {figures['c2_pf']} pF")
    parameters = {"A0": 2000.0, "GBW_HZ": 80e6, "R1_OHM": 10.2e3, "R2_OHM": 11.3e3, "R3_OHM": 5.6e3,
                  "RSOURCE_OHM": 1e3, "C1_BASE_F": 14.8e-12, "C1_STEP_F": 1.2e-12, "C2_BASE_F": 4.0e-12,
                  "C2_STEP_F": 0.33e-12, "CSUM_F": 4.0e-12}
    expected = analytic_3db(parameters, code) / 1e6
    tally.check("transistor deck on ideal cells against nodal analysis",
                close(figures["transistor_f3db_mhz"], expected, 3e-3),
                f"{figures['transistor_f3db_mhz']} MHz against {expected:.5f}")
    tally.check("trim picks the code nearest 2 MHz", code == min(
        range(8), key=lambda k: abs(analytic_3db(parameters, k) - 2e6)), f"code {code}")
    tally.check("model agrees with the ideal cells within 0.3 %", figures["cutoff_error_pct"] < 0.3,
                f"{figures['cutoff_error_pct']} %")


def test_bench_failures():
    folder, environment = bench_environment("no_opamp", cases / "model_cells_no_opamp.spice")
    result, _ = run_bench(environment)
    tally.check("bench with no cf_opamp in the netlist fails", result.returncode != 0, result.stderr.strip()[-120:])
    folder, environment = bench_environment("no_header", cases / "model_cells_ideal.spice",
                                            header=work / "no_header" / "absent.spice")
    result, _ = run_bench(environment)
    tally.check("bench with no header file fails", result.returncode != 0, result.stderr.strip()[-120:])
    environment = {key: value for key, value in environment.items() if key != "SIGNOFF_NETLIST"}
    result, _ = run_bench(environment)
    tally.check("bench with SIGNOFF_NETLIST unset fails", result.returncode != 0, result.stderr.strip()[-120:])


def main():
    missing = [tool for tool in ("iverilog", "vvp", "ngspice") if shutil.which(tool) is None]
    if missing:
        tally.check("tools present", False, "missing " + ", ".join(missing))
        return tally.close()
    work.mkdir(parents=True, exist_ok=True)
    for test in (test_parsers, test_parameters, test_sweep_helpers, test_model_bad_parameters,
                 test_butterworth, test_design_values, test_finite_opamp, test_droop, test_modes,
                 test_bench_on_ideal_cells, test_bench_failures):
        try:
            test()
        except Exception as error:  # a test that crashes counts as a failure
            tally.check(f"{test.__name__} runs", False, f"{type(error).__name__}: {error}")
    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
