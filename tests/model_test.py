#!/usr/bin/env python3
"""Known-answer tests of cf_filter_rnm, of the model bench and of the model sweep."""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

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
MODES = ((0, 0), (0, 1), (1, 0), (1, 1))
TESTBENCH = "cf_filter_rnm_tb"
MODES_TESTBENCH = "cf_filter_rnm_modes_tb"

# The design's first values, the model's defaults
DESIGN = {
    "RSOURCE_OHM": 1.0e3,
    "R1A_OHM": 4.10e3, "R1B_OHM": 6.05e3, "R2_OHM": 11.25e3, "R3_OHM": 5.60e3,
    "R1A_BW_OHM": 9.19e3, "R1B_BW_OHM": 12.10e3, "R2_BW_OHM": 22.5e3, "R3_BW_OHM": 11.2e3,
    "C1_BASE_F": 14.98e-12, "C1_STEP_F": 1.216e-12, "C1_ORDER_BASE_F": 6.51e-12, "C1_ORDER_STEP_F": 0.529e-12,
    "C2_BASE_F": 2.298e-12, "C2_STEP_F": 0.1867e-12, "C2_SECOND_BASE_F": 1.646e-12,
    "C2_SECOND_STEP_F": 0.1338e-12, "C3_BASE_F": 27.53e-12, "C3_STEP_F": 2.237e-12,
    "CSUM_F": 0.0, "CLOAD_F": 2.0e-12, "STEP_NS": 1.0,
}


def third_order_capacitors(r1a, r1b, r2, r3, omega):
    """C1, C2 and C3 that make the ideal half circuit a third-order Butterworth
    section with its cutoff at omega; r1a includes the source."""
    # In kohm, mS and Grad/s the capacitors come out in pF
    ga, gb, g2, g3 = 1e3 / r1a, 1e3 / r1b, 1e3 / r2, 1e3 / r3
    w = omega / 1e9
    gab, gs = ga + gb, gb + g2 + g3
    d0 = gab * g2 * g3

    # The denominator (gab + s c3)(c1 c2 s^2 + c2 gs s + g2 g3) - gb^2 c2 s must be
    # d0 (1 + 2 s/w + 2 s^2/w^2 + s^3/w^3). Its s term gives c3 = alpha - beta c2,
    # its s^3 term c1 = d0 / (w^3 c2 c3), and its s^2 term then a cubic in c2.
    alpha = 2 * d0 / w / (g2 * g3)
    beta = (gab * gs - gb * gb) / (g2 * g3)
    k2, k3 = 2 * d0 / w ** 2, d0 / w ** 3
    roots = numpy.roots([gs * beta ** 2, -2 * gs * alpha * beta, gs * alpha ** 2 + k2 * beta, gab * k3 - k2 * alpha])
    found = []
    for root in roots:
        c2 = root.real
        if abs(root.imag) > 1e-9 * abs(root) or c2 <= 0 or alpha - beta * c2 <= 0:
            continue
        c3 = alpha - beta * c2
        found.append((float(d0 / (w ** 3 * c2 * c3)) * 1e-12, float(c2) * 1e-12, float(c3) * 1e-12))
    if len(found) != 1:
        raise ValueError(f"{len(found)} third-order solutions")
    return found[0]


def butterworth_values():
    """Values that are Butterworth in all four modes at every code.

    Second order needs RSOURCE + R1A + R1B = R2 = 2 R3 and C1 = 4 C2. The third
    order's C1, C2 and C3 are solved for the second order's cutoff at code 0.
    The 1 MHz set doubles every resistance from the source on, and each step is
    the same share of its base, so the code moves the cutoff alone."""
    values = {
        "RSOURCE_OHM": 1.0e3, "R1A_OHM": 4.0e3, "R1B_OHM": 6.0e3, "R2_OHM": 11.0e3, "R3_OHM": 5.5e3,
        "R1A_BW_OHM": 9.0e3, "R1B_BW_OHM": 12.0e3, "R2_BW_OHM": 22.0e3, "R3_BW_OHM": 11.0e3,
        "CSUM_F": 0.0, "CLOAD_F": 2.0e-12, "STEP_NS": 1.0,
    }
    c1, c2 = 16.0e-12, 4.0e-12
    omega = 1 / math.sqrt(values["R2_OHM"] * values["R3_OHM"] * c1 * c2)
    c1_third, c2_third, c3 = third_order_capacitors(5.0e3, 6.0e3, 11.0e3, 5.5e3, omega)
    bases = {"C1": c1, "C1_ORDER": c1_third - c1, "C2": c2_third, "C2_SECOND": c2 - c2_third, "C3": c3}
    for name, base in bases.items():
        values[f"{name}_BASE_F"] = base
        values[f"{name}_STEP_F"] = 0.075 * base
    return values, omega / (2 * math.pi)


def capacitors(parameters, code, order):
    """C1, C2 and C3 of the mode at the code; C3 is zero in second order."""
    def at(name):
        return parameters[f"{name}_BASE_F"] + code * parameters[f"{name}_STEP_F"]
    if order:
        return at("C1") + at("C1_ORDER"), at("C2"), at("C3")
    return at("C1"), at("C2") + at("C2_SECOND"), 0.0


def resistors(parameters, bw):
    """R1a with the source, R1b, R2 and R3 of the bandwidth."""
    band = "_BW" if bw else ""
    return (parameters["RSOURCE_OHM"] + parameters[f"R1A{band}_OHM"],
            *(parameters[f"{name}{band}_OHM"] for name in ("R1B", "R2", "R3")))


def natural(parameters, code, bw):
    """f0 and Q of the second-order Rauch section with an ideal op-amp."""
    r1a, r1b, r2, r3 = resistors(parameters, bw)
    c1, c2, _ = capacitors(parameters, code, 0)
    omega = 1 / math.sqrt(r2 * r3 * c1 * c2)
    return omega / (2 * math.pi), omega * c1 / (1 / (r1a + r1b) + 1 / r2 + 1 / r3)


def fall_3db(f0, q):
    """The -3.000 dB point of a second-order low-pass, as the benches read it."""
    level = 10 ** (3 / 10)
    b = 1 / q ** 2 - 2
    u = (-b + math.sqrt(b * b - 4 * (1 - level))) / 2
    return f0 * math.sqrt(u)


def butterworth3_db(hertz, cutoff):
    return -10 * math.log10(1 + (hertz / cutoff) ** 6)


def nodal_response(parameters, code, bw, order, hertz):
    """Differential gain of the half circuit by nodal analysis, with an op-amp of
    one pole and CSUM on the summing node."""
    s = 2j * math.pi * hertz
    gain = parameters["A0"] / (1 + s * parameters["A0"] / (2 * math.pi * parameters["GBW_HZ"]))
    r1a, r1b, r2, r3 = resistors(parameters, bw)
    c1, c2, c3 = capacitors(parameters, code, order)
    g2, g3 = 1 / r2, 1 / r3

    # Nodes m, a, s and o with the input at 1 V: three node currents and the op-amp
    if order:
        ga, gb = 1 / r1a, 1 / r1b
        node_m, node_a, feed = [ga + gb + s * c3, -gb, 0, 0], [-gb, gb + g2 + g3 + s * c1, -g3, -g2], [ga, 0, 0, 0]
    else:
        g1 = 1 / (r1a + r1b)
        node_m, node_a, feed = [1, 0, 0, 0], [0, g1 + g2 + g3 + s * c1, -g3, -g2], [0, g1, 0, 0]
    matrix = numpy.array([node_m, node_a, [0, -g3, g3 + s * (c2 + parameters["CSUM_F"]), -s * c2], [0, 0, gain, 1]],
                         dtype=complex)
    return -numpy.linalg.solve(matrix, numpy.array(feed, dtype=complex))[3]


def nodal_3db(parameters, code, bw, order):
    reference = abs(nodal_response(parameters, code, bw, order, 10e3)) * 10 ** (-3 / 20)
    low, high = 1e5, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(nodal_response(parameters, code, bw, order, middle)) >= reference:
            low = middle
        else:
            high = middle
    return low


def dc_gain(parameters, bw):
    r1a, r1b, r2, _ = resistors(parameters, bw)
    return r2 / (r1a + r1b)


def close(value, expected, relative):
    return abs(value - expected) <= relative * abs(expected)


def simulate(folder, top, settings, names):
    """Compiles a model testbench with the settings as -P options, runs it and
    returns the named figures."""
    folder.mkdir(parents=True, exist_ok=True)
    options = [f"-P{top}.{key}={value!r}" for key, value in settings.items()]
    binary = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *options, "-o", str(binary), str(root / "model" / f"{top}.sv"),
                               str(root / "model" / "cf_filter_rnm.sv")], capture_output=True, text=True)
    # Icarus warns of a bad -P value and keeps the default, so any message fails
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise bench.BenchError(f"iverilog: {compiled.stderr.strip()[:200]}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / f"{top}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise bench.BenchError(f"vvp exited with {result.returncode}: {result.stdout.strip()[-200:]}")
    return bench.parse_figures(result.stdout, names)


def run_model(name, parameters, code, bw, order, with_q=True, probe_hz=0.0):
    names = ["gain_db", "f3db_hz"] + (["f90_hz", "q"] if with_q else [])
    names += ["probe_half_db", "probe_db", "probe_double_db"] if probe_hz else []
    settings = {**parameters, "CODE": code, "BW": bw, "ORDER": order, "WITH_Q": int(with_q),
                "PROBE_HZ": float(probe_hz)}
    try:
        return simulate(work / name, TESTBENCH, settings, names)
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
    values, cutoff = butterworth_values()
    parameters = {**IDEAL, **values}
    for bw, order in MODES:
        for code in (1, 6):
            label = f"Butterworth bw {bw}, order {order}, code {code}"
            if order == 0:
                figures = run_model(f"butterworth_{bw}{order}_code{code}", parameters, code, bw, order)
                if figures is None:
                    continue
                f0, q = natural(parameters, code, bw)
                tally.check(f"{label}: Q of the values is 0.7071", close(q, 0.5 ** 0.5, 1e-9))
                tally.check(f"{label}: f3db against f0 {f0:.0f} Hz",
                            close(figures["f3db_hz"], fall_3db(f0, q), 1e-3) and close(figures["f3db_hz"], f0, 2e-3),
                            f"{figures['f3db_hz']:.0f} Hz")
                tally.check(f"{label}: -90 degrees at f0", close(figures["f90_hz"], f0, 1e-3),
                            f"{figures['f90_hz']:.0f} Hz")
                tally.check(f"{label}: Q", close(figures["q"], q, 5e-3), f"{figures['q']:.4f}")
            else:
                # every capacitor scales with the code, and bw doubles every resistance
                fc = cutoff / (1 + 0.075 * code) / (2 if bw else 1)
                probes = (fc / 2, fc, 2 * fc)
                nodal = [20 * math.log10(abs(nodal_response(parameters, code, bw, order, hertz))) for hertz in probes]
                tally.check(f"{label}: values give the textbook response by nodal analysis",
                            all(abs(value - butterworth3_db(hertz, fc)) < 1e-6 for value, hertz in zip(nodal, probes)),
                            ", ".join(f"{value:.6f}" for value in nodal))
                figures = run_model(f"butterworth_{bw}{order}_code{code}", parameters, code, bw, order, with_q=False,
                                    probe_hz=fc)
                if figures is None:
                    continue
                tally.check(f"{label}: f3db at the cutoff {fc:.0f} Hz", close(figures["f3db_hz"], fc, 1e-3),
                            f"{figures['f3db_hz']:.0f} Hz")
                for name, hertz in zip(("probe_half_db", "probe_db", "probe_double_db"), probes):
                    expected = butterworth3_db(hertz, fc)
                    tally.check(f"{label}: {expected:.3f} dB at {hertz:.0f} Hz", abs(figures[name] - expected) < 0.01,
                                f"{figures[name]:.4f} dB")
            tally.check(f"{label}: passband gain 0 dB", abs(figures["gain_db"]) < 1e-3, f"{figures['gain_db']:.5f} dB")


def test_bw_halves():
    # The 1 MHz R1a is 2 R1a + 0.99 kohm, so the source of 0.99 kohm and R1a double
    parameters = {**IDEAL, **DESIGN, "RSOURCE_OHM": 990.0}
    for order in (0, 1):
        cutoffs = []
        for bw in (1, 0):
            figures = run_model(f"halves_{bw}{order}", parameters, 4, bw, order, with_q=False)
            if figures is None:
                break
            cutoffs.append(figures["f3db_hz"])
        else:
            tally.check(f"order {order}: bw halves the cutoff", close(cutoffs[0] / cutoffs[1], 0.5, 1e-3),
                        f"{cutoffs[0]:.0f} against {cutoffs[1]:.0f} Hz")


def test_design_values():
    parameters = {**IDEAL, **DESIGN}
    for bw, order in MODES:
        label = f"design values, ideal op-amp, bw {bw}, order {order}"
        figures = run_model(f"design_ideal_{bw}{order}", parameters, 3, bw, order, with_q=order == 0)
        if figures is None:
            continue
        if order == 0:
            f0, q = natural(parameters, 3, bw)
            tally.check(f"{label}: f3db", close(figures["f3db_hz"], fall_3db(f0, q), 1e-3),
                        f"{figures['f3db_hz']:.0f} Hz against {fall_3db(f0, q):.0f}")
            tally.check(f"{label}: Q", close(figures["q"], q, 5e-3), f"{figures['q']:.4f} against {q:.4f}")
        else:
            expected = nodal_3db(parameters, 3, bw, order)
            tally.check(f"{label}: f3db against nodal analysis", close(figures["f3db_hz"], expected, 1e-3),
                        f"{figures['f3db_hz']:.0f} Hz against {expected:.0f}")
        expected_gain = 20 * math.log10(dc_gain(parameters, bw))
        tally.check(f"{label}: gain R2/R1", abs(figures["gain_db"] - expected_gain) < 1e-3,
                    f"{figures['gain_db']:.5f} dB against {expected_gain:.5f}")


def test_finite_opamp():
    # one pole and the summing-node load, against nodal analysis
    runs = [(0, 0, 0.0)] + [(bw, order, 5.5e-12) for bw, order in MODES]
    for bw, order, csum in runs:
        parameters = {**DESIGN, "A0": 1882.0, "GBW_HZ": 83e6, "CSUM_F": csum}
        figures = run_model(f"one_pole_{bw}{order}_csum{csum * 1e12:.1f}", parameters, 3, bw, order, with_q=False)
        if figures is None:
            continue
        expected = nodal_3db(parameters, 3, bw, order)
        tally.check(f"op-amp of 83 MHz, CSUM {csum * 1e12:.1f} pF, bw {bw}, order {order}: f3db against nodal analysis",
                    close(figures["f3db_hz"], expected, 1e-3), f"{figures['f3db_hz']:.0f} Hz against {expected:.0f}")


def test_droop():
    # GBW in a shuffled order, so the check does not rest on the run order
    results = {}
    for gbw in (100e6, 400e6, 50e6):
        parameters = {**DESIGN, "A0": 2000.0, "GBW_HZ": gbw}
        figures = run_model(f"gbw_{gbw / 1e6:.0f}mhz", parameters, 3, 0, 0)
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
    f0, q_ideal = natural({**IDEAL, **DESIGN}, 3, 0)
    tally.check("GBW of 400 MHz droops less than 1 %",
                0 < 1 - f3db[0] / fall_3db(f0, q_ideal) < 0.01, f"{f3db[0] / fall_3db(f0, q_ideal):.4f}")


def test_modes():
    parameters = {**DESIGN, "A0": 1882.0, "GBW_HZ": 83e6, "CSUM_F": 5.5e-12}
    states = ("sleep", "reset", "reset_awake", "awake", "recovered", "resleep")
    names = [f"{state}_{kind}" for state in states for kind in ("diff_v", "cm_v")]
    names += ["release_first_diff_v", "unknown_is_nan", "unknown_bw_is_nan", "unknown_order_is_nan"]
    for bw, order in MODES:
        label = f"bw {bw}, order {order}"
        try:
            figures = simulate(work / f"modes_{bw}{order}", MODES_TESTBENCH,
                               {**parameters, "CODE": 3, "BW": bw, "ORDER": order}, names)
        except bench.BenchError as error:
            tally.check(f"{label}: modes testbench runs", False, str(error))
            continue

        # DC with the input at 0.5 V CM and 0.3 V differential
        a0, gain = parameters["A0"], dc_gain(parameters, bw)
        awake = 0.3 * a0 * gain / (1 + gain + a0)
        expected = {"sleep": -0.3, "reset": 0.0, "reset_awake": 0.0, "awake": awake, "recovered": awake,
                    "resleep": -0.3}
        for state, value in expected.items():
            tally.check(f"{label}, {state}: differential output {value:+.6f} V",
                        abs(figures[f"{state}_diff_v"] - value) < 1e-6, f"{figures[f'{state}_diff_v']:+.9f}")
            tally.check(f"{label}, {state}: output common mode at the input's 0.5 V",
                        abs(figures[f"{state}_cm_v"] - 0.5) < 1e-9)
        tally.check(f"{label}: reset release starts from zero", abs(figures["release_first_diff_v"]) < 0.01,
                    f"{figures['release_first_diff_v']:+.6f}")
        for name in ("code", "bw", "order"):
            key = "unknown_is_nan" if name == "code" else f"unknown_{name}_is_nan"
            tally.check(f"{label}: unknown {name} gives NaN outputs", figures[key] == 1)


def test_model_bad_parameters():
    values, _ = butterworth_values()
    good = {**IDEAL, **values, "CODE": 3, "BW": 0, "ORDER": 1, "WITH_Q": 0}
    folder = work / "bad"

    def fails(name, settings):
        expect_failure(name, lambda: simulate(folder, TESTBENCH, settings, ["gain_db", "f3db_hz"]))

    fails("model without C3_BASE_F fails", {key: value for key, value in good.items() if key != "C3_BASE_F"})
    fails("model with A0 'abc' fails", {**good, "A0": "abc"})
    fails("model with negative R1B_BW_OHM fails", {**good, "R1B_BW_OHM": -12e3})
    fails("model with C1_ORDER_STEP_F of -0.5 pF fails", {**good, "C1_ORDER_STEP_F": -0.5e-12})
    fails("model at code 8 fails", {**good, "CODE": 8})
    fails("model with BW 2 fails", {**good, "BW": 2})
    fails("model without ORDER fails", {key: value for key, value in good.items() if key != "ORDER"})
    figures = None
    try:
        figures = simulate(folder, TESTBENCH, good, ["gain_db", "f3db_hz"])
    except bench.BenchError as error:
        tally.check("the same settings unharmed run", False, str(error))
    if figures is not None:
        tally.check("the same settings unharmed run", abs(figures["gain_db"]) < 1e-3)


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
    text = (cases / "model_opamp_no_input.txt").read_text()
    expect_failure("op-amp log without input_pf fails", lambda: bench.parse_figures(text, bench.OPAMP_FIGURES))
    text = (cases / "model_network_no_c3.txt").read_text()
    expect_failure("network log without C3 at the code fails",
                   lambda: bench.parse_figures(text, bench.NETWORK_FIGURES))
    expect_failure("trim code 3.5 fails", lambda: bench.trim_code({"trim_code": 3.5}))
    expect_failure("trim code 8 fails", lambda: bench.trim_code({"trim_code": 8.0}))


def test_mode_of():
    tally.check("mode with SIGNOFF_BW and SIGNOFF_ORDER unset is bw 0, order 0",
                bench.mode_of({}) == {"bw": 0, "order": 0})
    tally.check("mode of SIGNOFF_BW 1 and SIGNOFF_ORDER 0",
                bench.mode_of({"SIGNOFF_BW": "1", "SIGNOFF_ORDER": "0"}) == {"bw": 1, "order": 0})
    tally.check("mode of SIGNOFF_BW 0 and SIGNOFF_ORDER 1.0",
                bench.mode_of({"SIGNOFF_BW": "0", "SIGNOFF_ORDER": "1.0"}) == {"bw": 0, "order": 1})
    expect_failure("SIGNOFF_ORDER 2 fails", lambda: bench.mode_of({"SIGNOFF_ORDER": "2"}))
    expect_failure("SIGNOFF_BW 'high' fails", lambda: bench.mode_of({"SIGNOFF_BW": "high"}))
    expect_failure("SIGNOFF_BW empty fails", lambda: bench.mode_of({"SIGNOFF_BW": ""}))


# Known network log at code 3: the stand-in cells' values with unequal halves,
# and summing-node parts that differ by order and code
NETWORK_KNOWN = {
    "RSOURCE_OHM": 1 / (1 / 1e3 + 1 / 100e3),
    "R1A_OHM": 4100.0, "R1B_OHM": 6100.0, "R2_OHM": 11300.0, "R3_OHM": 5600.0,
    "R1A_BW_OHM": 9300.0, "R1B_BW_OHM": 12100.0, "R2_BW_OHM": 22700.0, "R3_BW_OHM": 11100.0,
    "C1_BASE_F": 14.8e-12, "C1_STEP_F": 1.2e-12, "C1_ORDER_BASE_F": 6.5e-12, "C1_ORDER_STEP_F": 0.53e-12,
    "C2_BASE_F": 2.3e-12, "C2_STEP_F": 0.19e-12, "C2_SECOND_BASE_F": 1.7e-12, "C2_SECOND_STEP_F": 0.14e-12,
    "C3_BASE_F": 27.5e-12, "C3_STEP_F": 2.24e-12,
}


def test_parameters():
    opamp = {"dc_gain_db": 60.0, "gbw_mhz": 80.0, "input_pf": 4.0}
    network = bench.parse_figures((cases / "model_network_known.txt").read_text(), bench.NETWORK_FIGURES)
    for mode, code, summing in (({"bw": 1, "order": 1}, 3, 4.04e-12), ({"bw": 0, "order": 0}, 3, 4.06e-12),
                                ({"bw": 0, "order": 1}, 0, 4.03e-12)):
        parameters = bench.model_parameters(opamp, network, code, mode)
        expected = {**NETWORK_KNOWN, "A0": 1000.0, "GBW_HZ": 80e6, "CSUM_F": summing}
        if code == 0:
            # the step is taken against code 1, here the log's code 3
            for name in ("C1", "C1_ORDER", "C2", "C2_SECOND", "C3"):
                expected[f"{name}_STEP_F"] *= 3
        wrong = {key: parameters[key] for key, value in expected.items() if not close(parameters[key], value, 1e-6)}
        tally.check(f"parameters at code {code}, bw {mode['bw']}, order {mode['order']}", not wrong, str(wrong))
        tally.check(f"every model parameter set at code {code}, bw {mode['bw']}, order {mode['order']}",
                    sorted(parameters) == sorted(bench.PARAMETERS))

    swapped = {**network, "c1_order0_code0_pf": 18.4, "c1_order0_code_pf": 14.8}
    expect_failure("codes swapped in the network run fail",
                   lambda: bench.model_parameters(opamp, swapped, 3, {"bw": 0, "order": 0}))
    swapped = {**network}
    for code in ("code0", "code"):
        swapped[f"c1_order0_{code}_pf"] = network[f"c1_order1_{code}_pf"]
        swapped[f"c1_order1_{code}_pf"] = network[f"c1_order0_{code}_pf"]
    expect_failure("orders swapped for C1 in the network run fail",
                   lambda: bench.model_parameters(opamp, swapped, 3, {"bw": 0, "order": 1}))
    swapped = {**network}
    for code in ("code0", "code"):
        swapped[f"c2_order0_{code}_pf"] = network[f"c2_order1_{code}_pf"]
        swapped[f"c2_order1_{code}_pf"] = network[f"c2_order0_{code}_pf"]
    expect_failure("orders swapped for C2 in the network run fail",
                   lambda: bench.model_parameters(opamp, swapped, 3, {"bw": 0, "order": 0}))
    expect_failure("a zero input load fails",
                   lambda: bench.model_parameters(opamp, {**network, "rcmp_ohm": 0.0, "rcmn_ohm": 0.0}, 3,
                                                  {"bw": 0, "order": 0}))

    figures = dict(bench.parameter_figures({**NETWORK_KNOWN, "A0": 1000.0, "GBW_HZ": 80e6, "CSUM_F": 4.04e-12,
                                            "CLOAD_F": 2e-12, "STEP_NS": 1.0}))
    tally.check("parameter figures: C3 base 27.5 pF, GBW 80 MHz, R1b of bw 12.1k",
                close(figures["c3_base_pf"], 27.5, 1e-9) and close(figures["gbw_mhz"], 80.0, 1e-9)
                and figures["r1b_bw_ohm"] == 12100.0, str(figures))
    capacitors = bench.capacitors_at({**NETWORK_KNOWN}, 3, {"bw": 0, "order": 1})
    tally.check("third order at code 3: C1 26.49, C2 2.87, C3 34.22 pF",
                all(close(value, expected, 1e-9) for value, expected in zip(capacitors, (26.49e-12, 2.87e-12,
                                                                                        34.22e-12))))
    capacitors = bench.capacitors_at({**NETWORK_KNOWN}, 3, {"bw": 1, "order": 0})
    tally.check("second order at code 3: C1 18.4, C2 4.99 pF, no C3",
                close(capacitors[0], 18.4e-12, 1e-9) and close(capacitors[1], 4.99e-12, 1e-9)
                and capacitors[2] is None)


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

    text = (cases / "model_network_codes.txt").read_text()
    blocks = sweep.network_blocks(text, (1, 2))
    tally.check("network run over codes 1 and 2: C3 of 29.74 and 31.98 pF",
                sorted(blocks) == [1, 2] and blocks[1]["c3_order1_code_pf"] == 29.74
                and blocks[2]["c3_order1_code_pf"] == 31.98, str(sorted(blocks)))
    expect_failure("network run without the block of code 3 fails", lambda: sweep.network_blocks(text, (1, 2, 3)))
    expect_failure("network run with a block of code 2 unasked fails", lambda: sweep.network_blocks(text, (1,)))
    twice = text.replace("network_code = 2", "network_code = 1")
    expect_failure("network run with code 1 twice fails", lambda: sweep.network_blocks(twice, (1, 2)))
    short = text.replace("c3_order1_code_pf = 29.74\n", "")
    expect_failure("network block of code 1 without C3 at the code fails", lambda: sweep.network_blocks(short, (1, 2)))


# Block decks and the whole bench on ideal cells

IDEAL_CELLS = {**NETWORK_KNOWN, "A0": 2000.0, "GBW_HZ": 80e6, "CSUM_F": 4.0e-12, "CLOAD_F": 2.0e-12,
               "STEP_NS": 1.0}


def bench_environment(name, netlist, header=None, mode=None):
    folder = work / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if header is None:
        header = folder / "header.spice"
        corner = (cases / "model_header_tt.spice").read_text().replace("/opt/pdk", str(pdk_root))
        header.write_text(corner)
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_BW", "SIGNOFF_ORDER")}
    environment.update({"SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(netlist)})
    for key, value in (mode or {}).items():
        environment[f"SIGNOFF_{key.upper()}"] = str(value)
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


def check_bench_run(label, figures, mode):
    """Figures of a bench run on the ideal cells against their known values."""
    code = int(figures["trim_code"])
    tally.check(f"{label}: op-amp deck: A0 66.02 dB", abs(figures["a0_db"] - 66.0206) < 0.01, f"{figures['a0_db']}")
    tally.check(f"{label}: op-amp deck: unity gain at 80 MHz", close(figures["gbw_mhz"], 80.0, 2e-3),
                f"{figures['gbw_mhz']}")
    tally.check(f"{label}: op-amp deck: 4.0 pF on the summing node", close(figures["csum_pf"], 4.0, 2e-3),
                f"{figures['csum_pf']}")
    band = "_bw" if mode["bw"] else ""
    mode_values = [figures[f"mode_{name}_ohm"] for name in ("r1a", "r1b", "r2", "r3")]
    expected = [IDEAL_CELLS[f"{name}{band.upper()}_OHM"] for name in ("R1A", "R1B", "R2", "R3")]
    tally.check(f"{label}: network deck: R1a, R1b, R2, R3 of the mode, " + ", ".join(f"{value:g}" for value in expected),
                all(close(value, known, 1e-4) for value, known in zip(mode_values, expected)), str(mode_values))
    resistors = [name for name in NETWORK_KNOWN if name.endswith("_OHM")]
    wrong = {name: figures[name.lower()] for name in resistors
             if not close(figures[name.lower()], NETWORK_KNOWN[name], 1e-4)}
    tally.check(f"{label}: network deck: resistors of both bandwidths and the 990.1 ohm source", not wrong, str(wrong))
    capacitors = [name for name in NETWORK_KNOWN if name.endswith("_F")]
    wrong = {name: figures[name[:-2].lower() + "_pf"] for name in capacitors
             if not close(figures[name[:-2].lower() + "_pf"] * 1e-12, NETWORK_KNOWN[name], 1e-3)}
    tally.check(f"{label}: network deck: every capacitor base and step", not wrong, str(wrong))
    c1, c2, c3 = bench.capacitors_at(IDEAL_CELLS, code, mode)
    tally.check(f"{label}: C1 and C2 of the mode at code {code}",
                close(figures["c1_pf"], c1 * 1e12, 1e-3) and close(figures["c2_pf"], c2 * 1e12, 1e-3),
                f"{figures['c1_pf']} and {figures['c2_pf']} pF")
    if mode["order"]:
        tally.check(f"{label}: C3 at code {code}", close(figures.get("c3_pf", 0.0), c3 * 1e12, 1e-3),
                    f"{figures.get('c3_pf')} pF")
        tally.check(f"{label}: no Q in third order", "model_q" not in figures)
    else:
        tally.check(f"{label}: no C3 in second order", "c3_pf" not in figures)

    expected = nodal_3db(IDEAL_CELLS, code, mode["bw"], mode["order"]) / 1e6
    tally.check(f"{label}: transistor deck against nodal analysis", close(figures["transistor_f3db_mhz"], expected, 1.5e-3),
                f"{figures['transistor_f3db_mhz']} MHz against {expected:.5f}")
    tally.check(f"{label}: model against nodal analysis", close(figures["model_f3db_mhz"], expected, 1e-3),
                f"{figures['model_f3db_mhz']} MHz against {expected:.5f}")
    target = 1e6 if mode["bw"] else 2e6
    tally.check(f"{label}: trim picks the code nearest {target / 1e6:.0f} MHz", code == min(
        range(8), key=lambda k: abs(nodal_3db(IDEAL_CELLS, k, mode["bw"], mode["order"]) - target)), f"code {code}")
    tally.check(f"{label}: model agrees with the ideal cells within 0.3 %", figures["cutoff_error_pct"] < 0.3,
                f"{figures['cutoff_error_pct']} %")


def test_bench_on_ideal_cells():
    folder, environment = bench_environment("ideal_cells", cases / "model_cells_ideal.spice")
    result, figures = run_bench(environment)
    if result.returncode != 0:
        tally.check("bench on ideal cells runs", False, result.stderr.strip()[-300:])
        return
    tally.check("default mode is bw 0, order 0", figures["bw"] == 0 and figures["order"] == 0)
    check_bench_run("bw 0, order 0", figures, {"bw": 0, "order": 0})


def test_bench_modes():
    for mode in ({"bw": 0, "order": 1}, {"bw": 1, "order": 1}, {"bw": 1, "order": 0}):
        label = f"bw {mode['bw']}, order {mode['order']}"
        folder, environment = bench_environment(f"ideal_cells_{mode['bw']}{mode['order']}",
                                                cases / "model_cells_ideal.spice", mode=mode)
        result, figures = run_bench(environment)
        if result.returncode != 0:
            tally.check(f"{label}: bench on ideal cells runs", False, result.stderr.strip()[-300:])
            continue
        tally.check(f"{label}: bench reports its mode", figures["bw"] == mode["bw"] and figures["order"] == mode["order"])
        check_bench_run(label, figures, mode)


def test_bench_failures():
    folder, environment = bench_environment("no_opamp", cases / "model_cells_no_opamp.spice")
    result, _ = run_bench(environment)
    tally.check("bench with no cf_opamp in the netlist fails", result.returncode != 0, result.stderr.strip()[-120:])
    folder, environment = bench_environment("no_order", cases / "model_cells_no_order.spice",
                                            mode={"bw": 0, "order": 1})
    result, _ = run_bench(environment)
    tally.check("bench with no cf_order in the netlist fails in third order", result.returncode != 0,
                result.stderr.strip()[-120:])
    folder, environment = bench_environment("bad_order", cases / "model_cells_ideal.spice", mode={"order": 2})
    result, _ = run_bench(environment)
    tally.check("bench with SIGNOFF_ORDER 2 fails", result.returncode != 0, result.stderr.strip()[-120:])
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
    for test in (test_parsers, test_mode_of, test_parameters, test_sweep_helpers, test_model_bad_parameters,
                 test_butterworth, test_bw_halves, test_design_values, test_finite_opamp, test_droop, test_modes,
                 test_bench_on_ideal_cells, test_bench_modes, test_bench_failures):
        try:
            test()
        except Exception as error:  # a test that crashes counts as a failure
            tally.check(f"{test.__name__} runs", False, f"{type(error).__name__}: {error}")
    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
