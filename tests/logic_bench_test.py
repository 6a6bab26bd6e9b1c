#!/usr/bin/env python3
"""Known-answer tests of benches/logic.sh and benches/reset.sh on copies of the project."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

from tally import Tally

root = Path(__file__).resolve().parent.parent
copies = root / "build" / "logic" / "copies"
figure = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def make_copy(name, patch=None, syn=False):
    """Copy the project with only its cf_seq netlists, then plant a patch and resynthesise."""
    target = copies / name
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)
    subprocess.run(["rsync", "-a", "--exclude=/build", "--exclude=/.git", f"{root}/", f"{target}/"],
                   check=True)
    shutil.copytree(root / "build" / "syn", target / "build" / "syn")
    (target / "build" / "flow").mkdir()
    shutil.copy(root / "build" / "flow" / "cf_seq_routed.v", target / "build" / "flow")
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(root / "tests" / "faults" / patch)],
                       cwd=target, check=True)
    if syn:
        subprocess.run(["make", "-s", "syn"], cwd=target, check=True, stdout=subprocess.DEVNULL)
    return target


def run_bench(target, script):
    result = subprocess.run(["bash", script], cwd=target, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = figure.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stderr


def main():
    tally = Tally()

    # Clean tree
    clean = make_copy("clean")
    code, figures, _ = run_bench(clean, "benches/logic.sh")
    tally.check("clean logic", code == 0 and figures == {"failures": 0.0}, f"exit {code}, {figures}")
    code, figures, _ = run_bench(clean, "benches/reset.sh")
    tally.check("clean reset", code == 0 and figures == {"unknown_outputs": 0.0},
                f"exit {code}, {figures}")

    # ready at the release count, settling caught on both signs of the input
    target = make_copy("ready_at_release", "ready_at_release.patch", syn=True)
    code, figures, errors = run_bench(target, "benches/logic.sh")
    tally.check("ready_at_release logic", code == 0 and figures.get("failures", 0) > 0,
                f"exit {code}, {figures}")
    rising = re.search(r"cycle 1: differential output \S+% off", errors)
    falling = re.search(r"cycle 1 on its edge: differential output \S+% off", errors)
    tally.check("ready_at_release settling, positive and negative input", bool(rising and falling))

    # Counter on the other clock edge
    target = make_copy("rising_edge", "logic_rising_edge.patch", syn=True)
    code, figures, errors = run_bench(target, "benches/logic.sh")
    tally.check("rising_edge logic", code == 0 and figures.get("failures", 0) > 0
                and "ns after enable" in errors, f"exit {code}, {figures}")

    # Code following the pins during the count
    target = make_copy("code_until_ready", "logic_code_until_ready.patch", syn=True)
    code, figures, errors = run_bench(target, "benches/logic.sh")
    tally.check("code_until_ready logic", code == 0 and figures.get("failures", 0) > 0
                and "from the twin" in errors, f"exit {code}, {figures}")

    # bw followed while awake: the twin and the held-mode check see it
    target = make_copy("bw_while_awake", "logic_bw_while_awake.patch", syn=True)
    code, figures, errors = run_bench(target, "benches/logic.sh")
    tally.check("bw_while_awake logic", code == 0 and figures.get("failures", 0) > 0
                and "from the twin" in errors, f"exit {code}, {figures}")

    # 1 MHz count in the 2 MHz third-order mode: no ready by the mode's own count
    target = make_copy("order_count_from_bw", "logic_order_count_from_bw.patch", syn=True)
    code, figures, errors = run_bench(target, "benches/logic.sh")
    counts = dict(re.findall(r"parameter int (\w+) += (\d+)", (root / "rtl" / "cf_seq.sv").read_text()))
    expected = int(counts["READY_CYCLE_ORDER"]) - int(counts["ENABLE_CYCLE"])
    late = re.search(r"2 MHz third order, phase 0/8: ready rose 0 times, \S+ ns after enable, "
                     rf"{expected} cycles expected", errors)
    tally.check("order_count_from_bw logic", code == 0 and figures.get("failures", 0) > 0
                and bool(late) and "ns after start" in errors, f"exit {code}, {figures}")

    # Outputs of the model swapped in the testbench
    target = make_copy("outputs_swapped", "logic_outputs_swapped.patch")
    code, figures, errors = run_bench(target, "benches/logic.sh")
    tally.check("outputs_swapped logic", code == 0 and figures.get("failures", 0) > 0
                and "final output" in errors, f"exit {code}, {figures}")

    # Counter without its asynchronous clear: cmrst unknown on both variants
    target = make_copy("count_sync_clear", "logic_count_sync_clear.patch", syn=True)
    code, figures, _ = run_bench(target, "benches/reset.sh")
    tally.check("count_sync_clear reset", code == 0 and figures == {"unknown_outputs": 2.0},
                f"exit {code}, {figures}")

    # Runs that must end without a figure
    target = make_copy("run_limit_short", "logic_run_limit_short.patch")
    code, figures, _ = run_bench(target, "benches/logic.sh")
    tally.check("run_limit_short logic", code != 0 and not figures, f"exit {code}, {figures}")

    # A ready count that the benches cannot read from the RTL
    target = make_copy("unread_count")
    rtl = target / "rtl" / "cf_seq.sv"
    text = rtl.read_text()
    rtl.write_text(re.sub(r"(READY_CYCLE_ORDER *= *)([0-9]+)", r"\g<1>1 * \2", text))
    for script in ("benches/logic.sh", "benches/reset.sh"):
        code, figures, errors = run_bench(target, script)
        tally.check(f"unread_count {script}", code != 0 and not figures
                    and "does not set READY_CYCLE_ORDER once" in errors, f"exit {code}, {figures}")

    target = make_copy("no_model")
    (target / "model" / "cf_filter_rnm.sv").unlink(missing_ok=True)
    code, figures, _ = run_bench(target, "benches/logic.sh")
    tally.check("no_model logic", code != 0 and not figures, f"exit {code}, {figures}")

    target = make_copy("garbled_netlist")
    netlist = target / "build" / "syn" / "cf_seq.v"
    text = netlist.read_text()
    netlist.write_text(text[: len(text) // 2])
    for script in ("benches/logic.sh", "benches/reset.sh"):
        code, figures, _ = run_bench(target, script)
        tally.check(f"garbled_netlist {script}", code != 0 and not figures, f"exit {code}, {figures}")

    return tally.close()


if __name__ == "__main__":
    sys.exit(main())
