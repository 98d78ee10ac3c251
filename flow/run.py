"""Logic through the stock OpenROAD flow"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
DESIGN = "annex_tile_ctrl"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]

# Each corner is timed in its own session, so no clock latency mixes the two.
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}

# A synthesised netlist that misses a clock by more than this share of its period stops the flow.
EARLY_STOP_SHARE = 0.25


class FlowError(RuntimeError):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def work_folder():
    base = os.environ.get("ANNEX_RUN") or os.environ.get("SIGNOFF_DIR")
    folder = Path(base) if base else ROOT / "build" / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def flow_home():
    home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home}) holds no OpenROAD flow Makefile")
    for tool in ("openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    return Path(home)


def design_folder(work, kind):
    return work / kind / "asap7" / DESIGN / "base"


def make_command(home, work, cores, *targets):
    return ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]


def run_stage(home, work, cores, stage):
    log = work / f"make_{stage}.log"
    start = time.time()
    with open(log, "w") as out:
        proc = subprocess.run(make_command(home, work, cores, stage), cwd=work, stdout=out,
                              stderr=subprocess.STDOUT)
    elapsed = time.time() - start
    if proc.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"stage {stage} failed (exit {proc.returncode}) after {elapsed:.0f} s:\n"
                        + "\n".join(tail))
    return elapsed


def library_files(home, work, variable):
    proc = subprocess.run(make_command(home, work, 1, f"print-{variable}"), cwd=work,
                          capture_output=True, text=True)
    found = re.findall(rf"^{variable}: (.+)$", proc.stdout, re.M)
    if proc.returncode != 0 or len(found) != 1 or not found[0].split():
        raise FlowError(f"the flow did not give {variable} (exit {proc.returncode})")
    files = found[0].split()
    for name in files:
        if not Path(name).is_file():
            raise FlowError(f"{variable} names a missing file {name}")
    return files


# routing violations

def count_drc_report(text):
    """Violations in a detailed router DRC report; an empty report has none"""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0:
        raise ValueError("the DRC report has text but no violation entry")
    return count


def final_violation_count(log_text):
    """The count of the detailed router's last iteration in its log"""
    found = re.findall(r"Number of violations = (\d+)", log_text)
    if not found:
        raise ValueError("the route log gives no violation count")
    return int(found[-1])


def routing_violations(work):
    report = design_folder(work, "reports") / "5_route_drc.rpt"
    log = design_folder(work, "logs") / "5_2_route.log"
    for path in (report, log):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    from_report = count_drc_report(report.read_text(errors="replace"))
    from_log = final_violation_count(log.read_text(errors="replace"))
    if from_report != from_log:
        raise FlowError(f"the DRC report lists {from_report} violations and the route log "
                        f"{from_log}")
    return from_report


# slack

def time_unit_ps(text):
    """Picoseconds in one time unit of an OpenSTA report, from its report_units lines"""
    found = re.findall(r"^\s*time\s+(1|1\.0+)?\s*(ps|ns)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError("the timing report gives no single time unit")
    return {"ps": 1.0, "ns": 1000.0}[found[0][1]]


def timing_paths(text):
    """Path group, type (max or min) and slack in ps of each OpenSTA report_checks path"""
    scale = time_unit_ps(text)
    found = []
    for path in re.split(r"^Startpoint: ", text, flags=re.M)[1:]:
        group = re.findall(r"^Path Group: (\S+)\s*$", path, re.M)
        kind = re.findall(r"^Path Type: (max|min)\s*$", path, re.M)
        slack = re.findall(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", path, re.M)
        if len(group) != 1 or len(kind) != 1 or len(slack) != 1:
            raise ValueError("a timing path without exactly one group, one type and one slack")
        value = float(slack[0][0]) * scale
        if (value < 0) != (slack[0][1] == "VIOLATED"):
            raise ValueError(f"slack {slack[0][0]} is marked {slack[0][1]}")
        found.append((group[0], kind[0], value))
    return found


def worst_slacks(text):
    """Worst setup and hold slack in ps from OpenSTA report_checks paths"""
    worst = {"max": None, "min": None}
    for _, kind, value in timing_paths(text):
        if worst[kind] is None or value < worst[kind]:
            worst[kind] = value
    for kind, name in (("max", "setup"), ("min", "hold")):
        if worst[kind] is None:
            raise ValueError(f"the timing report has no {name} path")
    return worst["max"], worst["min"]


def clock_periods(text):
    """Period in ps of each clock in OpenSTA report_clock_properties lines"""
    scale = time_unit_ps(text)
    number = r"[ \t]+-?\d+(?:\.\d+)?"
    table = re.search(rf"^Clock[ \t]+Period[ \t]+Waveform[ \t]*\n-+[ \t]*\n((?:\S+(?:{number}){{3}}"
                      rf"[ \t]*\n)+)", text, re.M)
    if table is None:
        raise ValueError("the timing report has no clock table")
    periods = {}
    for line in table.group(1).splitlines():
        name, period = line.split()[:2]
        if name in periods or float(period) <= 0:
            raise ValueError(f"clock {name} is listed twice or with period {period}")
        periods[name] = float(period) * scale
    return periods


def synthesis_setup(text):
    """Worst setup slack in ps of each clock in the synthesis report, with the clock periods"""
    periods = clock_periods(text)
    worst = {}
    for group, kind, value in timing_paths(text):
        if kind != "max":
            raise ValueError("the synthesis report holds a hold path")
        if group not in periods:
            raise ValueError(f"path group {group} is not a clock")
        worst[group] = min(value, worst.get(group, value))
    if not worst:
        raise ValueError("the synthesis report has no setup path")
    return worst, periods


def early_stop(worst, periods):
    """The clock that misses by the largest share of its period, if that share stops the flow"""
    clock = min(worst, key=lambda name: worst[name] / periods[name])
    if worst[clock] < -EARLY_STOP_SHARE * periods[clock]:
        return clock
    return None


def run_sta(work, script, name, libraries, **files):
    for path in files.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    report = work / f"sta_{name}.log"
    env = dict(os.environ, ANNEX_LIBS=" ".join(libraries), ANNEX_SDC=str(SDC),
               **{f"ANNEX_{key.upper()}": str(path) for key, path in files.items()})
    with open(report, "w") as out:
        proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / script)],
                              cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    text = report.read_text(errors="replace")
    if proc.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"OpenSTA failed on {name} (exit {proc.returncode}), see {report}")
    return report, text


def time_corner(work, corner, libraries):
    final = design_folder(work, "results")
    report, text = run_sta(work, "sta.tcl", corner, libraries, odb=final / "6_final.odb",
                           spef=final / "6_final.spef")
    try:
        return worst_slacks(text)
    except ValueError as exc:
        raise FlowError(f"{report}: {exc}") from None


def time_synthesis(work, libraries):
    odb = design_folder(work, "results") / "1_synth.odb"
    report, text = run_sta(work, "sta_synth.tcl", "synth", libraries, odb=odb)
    try:
        return synthesis_setup(text)
    except ValueError as exc:
        raise FlowError(f"{report}: {exc}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    parser.add_argument("--skip-flow", action="store_true",
                        help="time the database that an earlier run left in the work folder")
    args = parser.parse_args()
    try:
        home = flow_home()
        work = work_folder()
        say(f"work folder {work}, {args.cores} cores")

        # run the stock flow stage by stage
        total = time.time()
        if not args.skip_flow:
            for kind in ("logs", "objects", "reports", "results"):
                shutil.rmtree(work / kind, ignore_errors=True)
            for stage in STAGES:
                say(f"running {stage}")
                elapsed = run_stage(home, work, args.cores, stage)
                say(f"{stage} took {elapsed:.0f} s")

                # stop after synthesis on a clock that the netlist cannot meet
                if stage == "synth":
                    worst, periods = time_synthesis(work, library_files(home, work, CORNERS["slow"]))
                    for clock in sorted(worst):
                        say(f"synthesis at the slow corner: {clock} setup slack {worst[clock]:.1f} ps "
                            f"of a {periods[clock]:.1f} ps period")
                    clock = early_stop(worst, periods)
                    if clock is not None:
                        say(f"the flow stopped after synthesis, because {clock} misses by more than "
                            f"a quarter of its period; it printed no routing violations or hold slack")
                        print(f"setup_slack_ps = {min(worst.values()):.1f}")
                        return 0
            say(f"the flow took {time.time() - total:.0f} s")

        violations = routing_violations(work)
        say(f"{violations} routing violations after detailed routing")

        # time each corner alone
        setup, hold = {}, {}
        for corner, variable in CORNERS.items():
            libraries = library_files(home, work, variable)
            setup[corner], hold[corner] = time_corner(work, corner, libraries)
            say(f"{corner} corner: setup slack {setup[corner]:.1f} ps, hold slack {hold[corner]:.1f} ps")
    except FlowError as exc:
        say(f"bench failed: {exc}")
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ps = {setup[corner]:.1f}")
        print(f"hold_slack_{corner}_ps = {hold[corner]:.1f}")
    print(f"violations = {violations}")
    print(f"setup_slack_ps = {min(setup.values()):.1f}")
    print(f"hold_slack_ps = {min(hold.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
