#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py  controller bench and reset test on Icarus
# ------------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

# Nothing is written beside the sources, so no bytecode either
HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]
sys.dont_write_bytecode = True
os.environ["PYTHONDONTWRITEBYTECODE"] = "1"

from cocotb_tools.runner import get_runner  # noqa: E402

RTL   = ROOT / "rtl" / "pyramp_ctrl.sv"
RESET = HERE / "reset_tb.sv"
TESTS = ["logic_sweep", "logic_cal_noise", "logic_comp_high_at_start", "logic_no_trip_frames",
         "logic_high_targets", "logic_cal_restart", "logic_reset_release", "logic_settle_alternating",
         "logic_store_glitch", "logic_v015_zero", "logic_kick", "logic_cal_pulse", "logic_rail", "logic_fine",
         "logic_fine_faults"]


# ------------------------------------------------------------------------------
# cocotb bench
# ------------------------------------------------------------------------------
def controller_bench(folder):
    """Runs the cocotb tests and returns (checks, failures)."""
    tally = folder / "tally.jsonl"
    tally.unlink(missing_ok=True)
    os.environ["LOGIC_TALLY"] = str(tally)

    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="pyramp_ctrl", build_dir=folder / "cocotb",
                 timescale=("1ns", "1fs"), always=True, log_file=folder / "build.log")
    results = runner.test(test_module="test_ctrl", hdl_toplevel="pyramp_ctrl", test_dir=folder,
                          timescale=("1ns", "1fs"), seed=1, log_file=folder / "sim.log")

    # Every test must report its tally, or it crashed before its checks
    records = {}
    if tally.exists():
        for line in tally.read_text().splitlines():
            record = json.loads(line)
            records[record["test"]] = record
    ran = [case.get("name") for case in ElementTree.parse(results).iter("testcase")]
    missing = [name for name in TESTS if name not in records or name not in ran]
    if missing:
        sys.exit(f"tests without a tally (crashed or not run): {' '.join(missing)}; see {folder / 'sim.log'}")
    for name in TESTS:
        print(f"{name:26s} {records[name]['checks']:6d} checks {records[name]['failures']:5d} failed")
    return sum(records[name]["checks"] for name in TESTS), sum(records[name]["failures"] for name in TESTS)


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
def reset_test(folder):
    """Runs the plain Icarus testbench and returns its unknown outputs, KICK checks and KICK failures."""
    log = folder / "reset.log"
    with open(log, "w") as file:
        for command in (["iverilog", "-g2012", "-o", str(folder / "reset.vvp"), str(RESET), str(RTL)],
                        ["vvp", "-n", str(folder / "reset.vvp")]):
            if subprocess.run(command, cwd=folder, stdout=file, stderr=subprocess.STDOUT).returncode:
                sys.exit(f"reset test failed in {command[0]}; see {log}")
    text = log.read_text()
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    kick = re.findall(r"^reset test: (\d+) kick checks, (\d+) failed$", text, re.MULTILINE)
    if len(found) != 1 or len(kick) != 1:
        sys.exit(f"reset test printed no count; see {log}")
    return int(found[0]), int(kick[0][0]), int(kick[0][1])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    unknown, kick_checks, kick_failures = reset_test(folder)
    checks, failures = controller_bench(folder)
    print(f"{'reset_tb kick':26s} {kick_checks:6d} checks {kick_failures:5d} failed")
    checks += kick_checks
    failures += kick_failures
    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
