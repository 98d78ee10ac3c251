"""Logic bench: the cocotb cases and the Icarus reset test"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL = ROOT / "rtl" / "annex_tile_ctrl.sv"
CASES = ["ss_channels", "ff_events", "cal_fail", "direct_start", "drift_hot", "drift_cold", "ss_near_tap",
         "search_stop", "held_request", "divider_stop", "channel_write", "preset_path", "reference_return"]
DRIFT_CASES = ["drift_hot", "drift_cold", "ss_near_tap"]


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"logic: {text}", flush=True)


def work_folder():
    base = os.environ.get("SIGNOFF_DIR") or os.environ.get("ANNEX_RUN")
    folder = Path(base) if base else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_cases(work, only=None):
    """Run the cocotb cases and return the names of the missed checks"""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise BenchError(f"cocotb is not installed: {exc}") from None

    checks_path = work / "checks.jsonl"
    results = work / "results.xml"
    for path in (checks_path, results):
        path.unlink(missing_ok=True)

    say("building the logic and its harness for Icarus")
    runner = get_runner("icarus")
    build = work / "cocotb"
    runner.build(sources=[RTL, TB / "ctrl_harness.sv"], hdl_toplevel="ctrl_harness",
                 build_dir=build, always=True, timescale=("1ps", "1ps"),
                 log_file=work / "build.log")
    say("running the cases")
    runner.test(test_module="test_ctrl", hdl_toplevel="ctrl_harness", build_dir=build,
                test_dir=work, results_xml=str(results), testcase=only,
                extra_env={"PYTHONPATH": str(TB), "LOGIC_CASES": str(ROOT / "tests" / "cases"),
                           "COCOTB_LOG_LEVEL": "WARNING", "GPI_LOG_LEVEL": "WARNING",
                           "LOGIC_CHECKS": str(checks_path)})

    if not results.exists():
        raise BenchError("cocotb wrote no results file")
    cases = ElementTree.parse(results).getroot().iter("testcase")
    outcome = {}
    for case in cases:
        fault = case.find("failure")
        if fault is None:
            fault = case.find("error")
        outcome[case.get("name")] = None if fault is None else (fault.get("message") or fault.text or "")
    if not outcome:
        raise BenchError("no case ran")
    checks = []
    if checks_path.exists():
        for number, line in enumerate(checks_path.read_text().splitlines(), start=1):
            try:
                checks.append(json.loads(line))
            except json.JSONDecodeError:
                raise BenchError(f"{checks_path}:{number}: unreadable check record") from None

    # A case that stopped for any reason but its own missed checks counts once more.
    misses = [f"{c['case']}: {c['check']}" for c in checks if not c["ok"]]
    for name in only or CASES:
        if name not in outcome:
            misses.append(f"{name}: did not run")
    for name, message in outcome.items():
        if message is not None and "checks missed" not in message:
            misses.append(f"{name}: stopped before its checks finished ({message.strip()[:200]})")
        elif not any(c["case"] == name for c in checks):
            misses.append(f"{name}: made no check")
    say(f"{len(outcome)} cases, {len(checks)} checks")
    return misses


def run_reset(work):
    """Hold reset in plain Icarus and count the unknown output bits"""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = work / "reset_test.vvp"
    say("compiling the reset test")
    proc = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), str(RTL),
                           str(TB / "reset_test.sv")], capture_output=True, text=True)
    if proc.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test: {proc.stderr.strip()}")
    proc = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    for line in proc.stdout.splitlines():
        if line.startswith("reset test:"):
            say(line)
    found = re.findall(r"^unknown_outputs = (\d+)$", proc.stdout, re.M)
    if proc.returncode != 0 or len(found) != 1:
        raise BenchError(f"the reset test gave no result (exit {proc.returncode}): {proc.stdout[-300:]}")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", nargs="?", default="all", choices=["all", "cases", "reset"])
    parser.add_argument("--case", action="append", help="run only this cocotb case")
    args = parser.parse_args()
    work = work_folder()
    try:
        if args.part in ("all", "reset"):
            unknown = run_reset(work)
            print(f"unknown_outputs = {unknown}", flush=True)
        if args.part in ("all", "cases"):
            start_cpu, start_wall = child_cpu_seconds(), time.time()
            misses = run_cases(work, args.case)
            say(f"cases took {child_cpu_seconds() - start_cpu:.0f} CPU seconds, "
                f"{time.time() - start_wall:.0f} s of wall time")
            for miss in misses:
                say(f"missed {miss}")

            # count the drift cases under their own figure
            drift = [miss for miss in misses if miss.split(":")[0] in DRIFT_CASES]
            print(f"failures = {len(misses) - len(drift)}", flush=True)
            print(f"drift_failures = {len(drift)}", flush=True)
    except BenchError as exc:
        say(f"bench failed: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
