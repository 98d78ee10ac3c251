#!/usr/bin/env python3
# Results tables for the README and the datasheet

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
HEADER = ["Row", "tt", "ss", "ff", "Limit", "Margin", "Run", "Source"]
TAGS = ("spec", "own")

LABELS = {
    "range_low": "Lowest frequency of band 0",
    "range_high": "Highest frequency of band 15",
    "band_overlap": "Least overlap of adjacent bands",
    "jitter": "Integrated jitter, integer mode, 3.2 GHz",
    "jitter_stretch": "Integrated jitter, stretch",
    "power": "Power at 3.2 GHz, spine included",
    "margin_fractional": "Phase margin, fractional mode",
    "margin_integer": "Phase margin, integer mode",
    "settling": "One-channel step to 100 ppm",
    "switch_excess": "Switch excess, 8 integer cycles",
    "switch_pulse": "Shortest spine pulse through the switch",
    "static_error": "Static phase error, worst seed",
    "static_error_3sigma": "Static phase error, mean + 3σ",
    "reference_spur": "Reference spur, integer mode",
    "duty": "Spine duty error, worst seed",
    "duty_3sigma": "Spine duty error, mean + 3σ",
    "gate_pulse": "Shortest spine pulse through gating",
    "lock_typical": "Phase error, last 8 integer cycles, tt",
    "lock_corners": "Phase error, last 8 integer cycles",
    "lock_count": "Count error, last 8 integer cycles",
    "model_agreement": "Model against transistors, phase step",
    "logic_bench": "Logic bench failed checks",
    "logic_reset": "Unknown outputs after reset",
    "route_violations": "Routing violations of the logic",
    "setup_slack": "Setup slack, slow and fast, 5 % derate",
    "hold_slack": "Hold slack, slow and fast, 5 % derate",
    "logic_drift": "Logic bench drift cases, missed checks",
    "monitor_threshold": "Window monitor threshold error, 30 seeds",
    "monitor_track": "Tracking comparator threshold error, 30 seeds",
    "monitor_vtap": "Preset buffer output against its tap, 30 seeds",
    "monitor_preset_settle": "Filter capacitors from the tap, 16 ns into a preset",
    "monitor_vtap_leak": "Current out of vtap, buffer off, 105 C",
    "divider_release": "Divider release errors, twelve releases",
    "offset_edge_error": "Offset codes, zero-accumulator edge error",
    "offset_edge_error_cold": "Offset codes, edge error, ss at 0 C",
    "offset_edge_error_low_passives": "Offset codes, edge error, ss with passives 0.8",
    "drift_excursion": "Frequency excursion through drift",
    "drift_lock": "Lock held through drift (1 = every channel)",
    "gate_vctrl_drift": "vctrl move while the reference is stopped",
    "gate_close_time": "Last reference edge to last spine edge",
    "gate_events": "Gate bench logic events missed",
    "pump_recovery": "Pump current within 1 % after frac changes",
}

ROW_SOURCES = {
    "model_agreement": "model and schematic",
}

SOURCES = {
    "ring": "schematic",
    "spine": "schematic",
    "power": "schematic",
    "pump": "schematic",
    "offsets": "schematic",
    "monitor": "schematic",
    "loop": "schematic, co-simulated logic",
    "gate": "schematic, co-simulated logic",
    "margin": "model",
    "model": "model",
    "drift": "model on measured ring curves",
    "logic": "RTL in Icarus",
    "flow": "routed logic, OpenROAD",
}


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for line in reader:
            where = line["where"].strip()
            corner = where.split()[0] if where else ""
            if corner not in CORNERS:
                raise ValueError(f"{path}: unknown corner {where!r} for {line['row']}")
            try:
                value = float(line["value"])
            except ValueError as error:
                raise ValueError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from error
            if not math.isfinite(value):
                raise ValueError(f"{path}: value {line['value']!r} of {line['row']} is not finite")
            known = values.setdefault(line["row"], {})
            if corner in known and known[corner] != value:
                raise ValueError(f"{path}: {line['row']} has two figures at {corner}, "
                                 f"{known[corner]:g} and {value:g}")
            known[corner] = value
    return values


def rows_of(config):
    """The configuration's rows in the order of LABELS, then any others in their own order"""
    rows = list(config.get("spec", []))
    order = list(LABELS)
    return sorted(rows, key=lambda spec: order.index(spec["name"]) if spec["name"] in order else len(order))


def worst(spec, figures):
    if not figures:
        return None
    if "max" in spec:
        return max(figures)
    return min(figures)


def margin(spec, value):
    if "max" in spec:
        return spec["max"] - value
    return value - spec["min"]


def number(value, count=False):
    if count or value == 0:
        return f"{value:.0f}"
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    return f"{value:.2f}"


def limit_text(spec):
    unit = spec.get("unit", "")
    unit = "" if unit in ("", "count") else " " + unit
    if "max" in spec:
        text = f"at most {spec['max']:g}{unit}"
    else:
        text = f"at least {spec['min']:g}{unit}"
    if spec.get("stretch"):
        text += ", stretch"
    return text


def cells(specs, values, pending, run, runs=None):
    """One list of cells for each row, in the order of HEADER"""
    lines = []
    for spec in specs:
        name = spec["name"]
        corners = spec.get("corners", list(CORNERS))
        count = spec.get("unit", "") in ("", "count")
        unit = "" if count else " " + spec["unit"]
        measured = values.get(name, {})
        figures = []
        for corner in CORNERS:
            if corner not in corners:
                figures.append("n/a")
            elif corner in measured:
                figures.append(number(measured[corner], count) + unit)
            else:
                figures.append("not run")
        judged = [measured[c] for c in corners if c in measured]
        bench = spec["figure"].split(".")[0]
        if len(judged) < len(corners):
            margin_text = "no figure"
        else:
            left = margin(spec, worst(spec, judged))
            margin_text = number(left, count) + unit
            if left < 0:
                margin_text += ", **not met**"
                if f"annex_tile:spec:{name}" in pending:
                    margin_text += " (pending)"
        label = LABELS.get(name, spec.get("about", name))
        named = (runs or {}).get(name, run)
        source = ROW_SOURCES.get(name, SOURCES.get(bench, "schematic"))
        lines.append([label, *figures, limit_text(spec), margin_text, f"{bench} bench, {named}", source])
    return lines


def table(specs, values, pending, run, runs=None):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for row in cells(specs, values, pending, run, runs):
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


def rst_table(specs, values, pending, run, runs=None, title="Results"):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [HEADER] + cells(specs, values, pending, run, runs):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def markers(kind, tag):
    """Begin and end lines of one generated table in a README (md) or the datasheet (rst)"""
    text = (f"results table ({tag}): generated by doc/results_table.py, do not edit by hand",
            f"end of results table ({tag})")
    if kind == "md":
        return tuple(f"<!-- {line} -->" for line in text)
    return tuple(f".. {line}" for line in text)


def replace_block(body, begin, end, text, where):
    """BODY with the lines between BEGIN and END replaced; each marker must stand exactly once"""
    lines = body.split("\n")
    starts = [i for i, line in enumerate(lines) if line.strip() == begin]
    stops = [i for i, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(stops) != 1:
        raise ValueError(f"{where}: {len(starts)} begin and {len(stops)} end markers of {begin!r}, "
                         "exactly one of each is needed")
    if stops[0] < starts[0]:
        raise ValueError(f"{where}: the end marker of {begin!r} comes before its begin marker")
    return "\n".join(lines[:starts[0] + 1] + text.split("\n") + lines[stops[0]:])


def write_documents(tables, readme, datasheet):
    """Write each (tag, markdown, rst) table into both files, or neither if a marker is wrong"""
    readme_body = Path(readme).read_text()
    sheet_body = Path(datasheet).read_text()
    for tag, markdown, rst in tables:
        readme_body = replace_block(readme_body, *markers("md", tag), f"{markdown}", readme)
        sheet_body = replace_block(sheet_body, *markers("rst", tag), f"\n{rst}\n", datasheet)
    Path(readme).write_text(readme_body)
    Path(datasheet).write_text(sheet_body)


def pending_keys(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="values.csv of a signoff run (build/signoff/annex_tile/spec/values.csv)")
    parser.add_argument("--run", required=True, help="name of the run, as the tables give it")
    parser.add_argument("--also", help="values.csv of another run, whose rows replace the first run's")
    parser.add_argument("--also-run", help="name of that other run")
    parser.add_argument("--own", action="store_true", help="print the project's own rows instead of the specification's")
    parser.add_argument("--write", action="store_true",
                        help="replace both tables in README.md and in doc/datasheet.rst")
    parser.add_argument("--readme", default=ROOT / "README.md", help=argparse.SUPPRESS)
    parser.add_argument("--datasheet", default=ROOT / "doc/datasheet.rst", help=argparse.SUPPRESS)
    args = parser.parse_args()

    # read the run and the rows
    values = read_values(args.values)
    runs = {}
    if args.also:
        if not args.also_run:
            parser.error("--also needs --also-run")
        for name, figures in read_values(args.also).items():
            values[name] = figures
            runs[name] = args.also_run
    limits = tomllib.loads((ROOT / "signoff/annex_tile.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff/annex_tile.toml").read_text())
    pending = pending_keys(ROOT / "signoff/pending")
    specs = {"spec": rows_of(limits), "own": rows_of(config)}
    tags = TAGS if args.write else ("own",) if args.own else ("spec",)
    missing = [s["name"] for tag in tags for s in specs[tag]
               if not set(s.get("corners", CORNERS)) <= set(values.get(s["name"], {}))]

    # print or write
    if not args.write:
        print(table(specs[tags[0]], values, pending, args.run, runs))
    else:
        titles = {"spec": "Rows of the specification", "own": "Rows of the project"}
        tables = [(tag, table(specs[tag], values, pending, args.run, runs),
                   rst_table(specs[tag], values, pending, args.run, runs, titles[tag])) for tag in tags]
        try:
            write_documents(tables, args.readme, args.datasheet)
        except ValueError as error:
            print(f"results_table: failed: {error}", file=sys.stderr)
            sys.exit(1)
        for tag in tags:
            print(f"results_table: wrote the {tag} table, {len(specs[tag])} rows, "
                  f"into {Path(args.readme).name} and {Path(args.datasheet).name}")

    # a row without a figure is shown as such and fails the command
    if missing:
        print("results_table: failed: no figure at every judged corner for " + ", ".join(missing),
              file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
