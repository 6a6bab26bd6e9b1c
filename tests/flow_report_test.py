#!/usr/bin/env python3
"""Known-answer tests of scripts/flow_report.py and of the flow bench's own checks."""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from tally import Tally

root = Path(__file__).resolve().parent.parent
script = root / "scripts" / "flow_report.py"
cases = root / "tests" / "cases"
slow = cases / "flow_slow_known.rpt"
fast = cases / "flow_fast_known.rpt"


def run(*reports):
    result = subprocess.run([sys.executable, str(script), *map(str, reports)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr.strip()


def edited(folder, source, name, *swaps):
    text = source.read_text()
    for old, new in swaps:
        if old not in text:
            raise ValueError(f"{old!r} is not in {source.name}")
        text = text.replace(old, new)
    target = folder / name
    target.write_text(text)
    return target


def main():
    tally = Tally()
    check = tally.check

    # known answer
    code, figures, output = run(slow, fast)
    check("known runs", code == 0, output or None)
    check("route violations add up", figures.get("route_violations") == 3, f"{figures.get('route_violations')}")
    check("slow worst is hold", figures.get("slack_slow_ns") == 0.3332 and figures.get("setup_slow_ns") == 23.1441,
          f"{figures.get('slack_slow_ns')}")
    check("fast worst is setup", figures.get("slack_fast_ns") == 0.25 and figures.get("hold_fast_ns") == 1.5,
          f"{figures.get('slack_fast_ns')}")
    code, swapped, output = run(fast, slow)
    check("reports in either order", code == 0 and swapped == figures, output or None)

    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)

        # a violating path is reported as it is
        late = edited(folder, fast, "late.rpt",
                      ("            24.5000   data arrival time", "            25.0000   data arrival time"),
                      ("           -24.5000   data arrival time", "           -25.0000   data arrival time"),
                      ("             0.2500   slack (MET)", "            -0.2500   slack (VIOLATED)"))
        code, figures, output = run(slow, late)
        check("negative slack kept", code == 0 and figures.get("slack_fast_ns") == -0.25,
              f"{figures.get('slack_fast_ns')}")

        # each of these must fail and print no figure
        failing = {
            "missing file": [slow, cases / "flow_fast_missing.rpt"],
            "missing hold section": [slow, cases / "flow_fast_no_hold.rpt"],
            "garbled slack": [slow, cases / "flow_fast_garbled.rpt"],
            "no paths found": [slow, cases / "flow_fast_no_paths.rpt"],
            "fast report alone": [fast],
            "slow report alone": [slow],
            "same corner twice": [slow, slow],
            "setup and hold swapped": [slow, edited(folder, fast, "swapped.rpt",
                                                    ("== setup fast", "== hold tmp"),
                                                    ("== hold fast", "== setup fast"),
                                                    ("== hold tmp", "== hold fast"))],
            "slack twice the path": [slow, edited(folder, fast, "double.rpt",
                                                  ("             0.2500   slack (MET)",
                                                   "             0.5000   slack (MET)"))],
            "met with negative slack": [slow, edited(folder, fast, "sign.rpt",
                                                     ("             0.2500   slack (MET)",
                                                      "            -0.2500   slack (MET)"))],
            "violated with positive slack": [slow, edited(folder, fast, "label.rpt",
                                                          ("             0.2500   slack (MET)",
                                                           "             0.2500   slack (VIOLATED)"))],
            "routing count missing": [edited(folder, slow, "count.rpt", ("antenna_violations 1\n", "")), fast],
            "routing count garbled": [edited(folder, slow, "drc.rpt", ("drc_markers 2", "drc_markers two")), fast],
            "wrong corner in section": [slow, edited(folder, fast, "corner.rpt", ("== hold fast", "== hold slow"))],
            "bad header": [slow, edited(folder, fast, "header.rpt", ("flow report cf_seq fast", "flow report cf_seq tt"))],
            "empty report": [slow, edited(folder, fast, "empty.rpt", (fast.read_text(), ""))],
        }
        for name, reports in failing.items():
            code, figures, output = run(*reports)
            check(f"{name} fails", code != 0 and not figures, output.splitlines()[-1] if output else "no output")

        # the bench itself, in a project folder of its own
        project = folder / "project"
        results = project / "build" / "flow" / "results" / "ihp-sg13g2" / "cf_seq" / "base"
        for name in ("rtl", "flow", "scripts"):
            (project / name).mkdir(parents=True)
        (project / "rtl" / "cf_seq.sv").write_text("module cf_seq; endmodule\n")
        (project / "flow" / "constraint.sdc").write_text("current_design cf_seq\n")
        (project / "scripts" / "flow_sta.tcl").write_text((root / "scripts" / "flow_sta.tcl").read_text())
        (project / "scripts" / "flow_report.py").write_text(script.read_text())

        def bench():
            result = subprocess.run(["bash", str(root / "benches" / "flow.sh")], cwd=project, capture_output=True,
                                    text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder / "bench")))
            lines = result.stderr.strip().splitlines()
            return result.returncode != 0 and " = " not in result.stdout, lines[0] if lines else "no message"

        check("bench without routed design fails", *bench())

        results.mkdir(parents=True)
        for name in ("6_final.odb", "6_final.spef"):
            (results / name).write_text("not a routed design\n")
        os.utime(results / "6_final.odb", (0, 0))
        check("bench on a stale routed design fails", *bench())

        os.utime(results / "6_final.odb")
        check("bench on a broken routed design fails", *bench())

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
