#!/usr/bin/env python3
"""Figures at the doubled wire load against the baseline"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = [ROOT / "signoff/annex_tile.limits.toml", ROOT / "signoff/annex_tile.toml"]

# bench outputs that the table reads, and the figures it takes from each
FIGURES = {
    "ring": ["fmin_ghz", "fmax_ghz", "overlap_pct", "kvco_f_min", "kvco_f_max", "lock_offset_mv"],
    "spine": ["duty_error_pct", "duty_error_3sigma_pct"],
    "pump": ["static_error_ps", "static_error_3sigma_ps", "spur_dbc", "offset_edge_error_ps"],
    "power": ["power_mw"],
    "margin": ["pm_fractional_deg", "pm_integer_deg"],
    "model": ["jitter_ps", "settle_ns"],
    "loop": ["vctrl_lock_v", "kvco_ghz_per_v", "lock_error_ps", "count_error", "pre_switch_peak_ps",
             "switch_excess_ps", "min_pulse_pct", "agreement_pct"],
}


class TableError(RuntimeError):
    pass


def read_figures(path):
    """Figures that a bench printed as 'name = value'; a failed or garbled output raises"""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise TableError(f"cannot read {path}: {exc}") from exc
    if re.search(r"^\w+: failed\b", text, re.M):
        raise TableError(f"{path}: the bench failed")
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise TableError(f"{path}: garbled figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: {match.group(1)} is {match.group(2)}")
        figures[match.group(1)] = value
    return figures


def baseline_figures(path, specs):
    """Figures of a sign-off run's values.csv at the plain corners, keyed by (bench.figure, corner)"""
    figure_of = {spec[0]: figure for figure, rows in specs.items() for spec in rows}
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where and value columns")
            lines = list(reader)
    except OSError as exc:
        raise TableError(f"cannot read {path}: {exc}") from exc
    for line in lines:
        name, where = line["row"], (line["where"] or "").strip()
        if name not in figure_of:
            raise TableError(f"{path}: row {name!r} is not in the sign-off configuration")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}: value {line['value']!r} of {name} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: {name} is {line['value']}")

        # skip the crossings (such as 'ss temp=0'), because the factor-2 runs are at plain corners
        if where not in ("tt", "ss", "ff"):
            if where.split()[:1] in (["tt"], ["ss"], ["ff"]):
                continue
            raise TableError(f"{path}: unknown corner {where!r} for {name}")

        # rows that share a figure must agree
        key = (figure_of[name], where)
        if key in found and found[key] != value:
            raise TableError(f"{path}: {figure_of[name]} at {where} is both {found[key]:g} and {value:g}")
        found[key] = value
    if not found:
        raise TableError(f"{path}: no figure at tt, ss or ff")
    return found


def limits(paths=CONFIGURATIONS):
    """Specification rows by figure: (spec name, 'min' or 'max', bound, stretch, corners)"""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            kind = "min" if "min" in spec else "max" if "max" in spec else None
            if kind is None:
                raise TableError(f"{path}: spec {spec.get('name')} has neither min nor max")
            rows.setdefault(spec["figure"], []).append(
                (spec["name"], kind, float(spec[kind]), bool(spec.get("stretch")), spec.get("corners")))
    return rows


def limit_at(specs, corner):
    """The ordinary limit at CORNER if there is one, else a stretch limit, else None"""
    here = [spec for spec in specs if spec[4] is None or corner in spec[4]]
    here.sort(key=lambda spec: spec[3])
    return here[0] if here else None


def margin(kind, bound, value):
    """Distance to the limit, positive when it is met"""
    return value - bound if kind == "min" else bound - value


def table(runs, baseline, specs):
    """One row for each figure of each run, with its baseline, limit and margin, and the figures missing"""
    rows, missing = [], []
    for bench, corner, figures in runs:
        for name in FIGURES[bench]:
            spec = limit_at(specs.get(f"{bench}.{name}", []), corner)
            before = baseline.get((f"{bench}.{name}", corner))
            row = {"row": f"{bench}.{name}", "corner": corner, "before": before, "after": figures.get(name),
                   "limit": None, "margin": None, "change": None, "met": None}
            if spec:
                _, kind, bound, stretch, _ = spec
                row["limit"] = f"{kind} {bound:g}" + (" (stretch)" if stretch else "")
            rows.append(row)
            if name not in figures:
                missing.append(f"{bench} at {corner}: the bench printed no {name}")
                continue
            if spec:
                row["margin"] = margin(kind, bound, figures[name])
                row["met"] = row["margin"] >= 0
                if before is not None:
                    row["change"] = row["margin"] - margin(kind, bound, before)
            elif before is not None:
                row["change"] = figures[name] - before
    return rows, missing


def text_of(value):
    return "-" if value is None else f"{value:.4g}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="folder of the factor-2 outputs, BENCH-CORNER.txt")
    parser.add_argument("--baseline", required=True,
                        help="values.csv of a whole sign-off run at factor 1 (build/signoff/annex_tile/spec/values.csv)")
    args = parser.parse_args()

    # read the baseline and the limits
    print(f"wire_load_table: baseline {args.baseline}", flush=True)
    try:
        specs = limits()
        baseline = baseline_figures(args.baseline, specs)
    except (OSError, TableError, tomllib.TOMLDecodeError, KeyError) as exc:
        print(f"wire_load_table: failed: {exc}", file=sys.stderr)
        return 1

    # read each run, keeping every failure
    runs, failures = [], []
    for path in sorted(Path(args.folder).glob("*-*.txt")):
        bench, _, corner = path.stem.partition("-")
        if bench not in FIGURES:
            continue
        try:
            runs.append((bench, corner, read_figures(path)))
        except TableError as exc:
            failures.append(str(exc))
    for part in sorted(Path(args.folder).glob("*-*.txt.part")):
        failures.append(f"{part.name}: the run did not finish")
    if not runs:
        failures.append(f"no bench output in {args.folder}")

    rows, missing = table(runs, baseline, specs)
    failures += missing

    # print the table
    print(f"{'row':32} {'corner':6} {'at 1':>10} {'at 2':>10} {'limit':>18} {'margin at 2':>12} {'change':>10}")
    for row in rows:
        flag = "  not measured" if row["after"] is None else "" if row["met"] in (None, True) else "  not met"
        print(f"{row['row']:32} {row['corner']:6} {text_of(row['before']):>10} {text_of(row['after']):>10} "
              f"{row['limit'] or '-':>18} {text_of(row['margin']):>12} {text_of(row['change']):>10}{flag}")
    for failure in failures:
        print(f"wire_load_table: failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
