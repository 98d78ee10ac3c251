"""Settling schemes of the request"""

import argparse
import resource
import sys
from concurrent.futures import ProcessPoolExecutor

from . import parameters, settle
from .compare import MARGIN_NS, ROW_NS, text

LIMIT_NS = ROW_NS - MARGIN_NS
POOL = None
TIMER_MOVE = 10
COARSE = range(60, 161, 10)
FINE_REACH = 8

# Release phases over one oscillator period, and preset errors in taps for the spread runs
PHASES = (0.0, 0.25, 0.5, 0.75)
TAP_SPREAD = (-0.5, -0.25, 0.0, 0.25, 0.5)
# common drift after calibration in taps, which the tracking tap follows to the nearest whole tap
DRIFTS = (2.4, -2.4)

PRESET = {"preset": True, "offset_hold": "edges"}

# Schemes: label, scheme options, switch settings, kick node and rule (None is no kick)
SCHEMES = {
    "preset": ("preset, offset held by k", PRESET, None, None),
    "fallback": ("offset held by k, RC-timed kick into C2", {"offset_hold": "edges"}, None, ("c2", "tracking")),
}

# Quiet-switch measures on the preset scheme. The two-step bandwidth keeps the fractional current
# with R/2 for its length after the switch, which holds the integer loop's zero and pole ratios at
# twice its crossover.
QUIET = {
    "r-at-switch": ("R returns on int_mode", {}, {"resistor_delay": 0.0}),
    "r-hold-2x": ("R returns after twice the filter's hold", {}, "double-hold"),
    "offset-on-int-mode": ("offset stops on int_mode", {"offset_hold": None}, None),
    "two-step-40": ("fractional current and R/2 for 40 ns", {"two_step": {"pump_share": 1.0, "r_share": 0.5,
                                                                          "length_s": 40e-9}}, None),
    "two-step-80": ("fractional current and R/2 for 80 ns", {"two_step": {"pump_share": 1.0, "r_share": 0.5,
                                                                          "length_s": 80e-9}}, None),
    "charge-by-k": ("charge at the switch coded by k", {"switch_charge": "by-k"}, None),
    "offset-nulled": ("offsets that put each zero-accumulator edge on time", {"offsets": "nulled"}, None),
    "nulled-charge": ("nulled offsets and a charge at the switch coded by k",
                      {"offsets": "nulled", "switch_charge": "by-k"}, None),
    "nulled-charge-c2": ("nulled offsets and a charge into C2 at the switch coded by k",
                         {"offsets": "nulled", "switch_charge": "by-k", "switch_charge_node": "c2"}, None),
}


# measures run unless others are named
QUIET_DEFAULT = ("r-at-switch", "r-hold-2x", "offset-on-int-mode", "two-step-80", "charge-by-k", "offset-nulled",
                 "nulled-charge-c2")


def say(message):
    print(f"scheme: {message}", flush=True)


def dynamics(p):
    """Pump dynamics when the file holds them"""
    return "recovery" in p["pump"] and "frac_pulse_a" in p["pump"]


class Runner:
    """Worst step of a scheme on one file at each TIMER, kept once run"""

    def __init__(self, p, name, phases=PHASES, path=None):
        self.p, self.name, self.phases, self.path = p, name, tuple(phases), path
        self.cache = {}
        self.nulled_p = None

    def nulled(self):
        """The file with each channel's offset current moved to put its zero-accumulator edge on time"""
        if self.nulled_p is None:
            nulled = dict(self.p, pump=dict(self.p["pump"], offset_a=dict(self.p["pump"]["offset_a"])))
            for ratio in range(20, 33):
                if ratio % 4:
                    nulled["pump"]["offset_a"][str(ratio)] = settle.null_offset(self.p, ratio)
            self.nulled_p = nulled
        return self.nulled_p

    def options(self, key, extra=None, switch=None, kick=None, taps=None, phases=None):
        scheme = dict(SCHEMES[key][1], **(extra or {}))
        scheme["pump_dynamics"] = dynamics(self.p)
        switch = SCHEMES[key][2] if switch is None else switch
        if switch == "double-hold":
            switch = {"resistor_delay": 2 * self.p["filter"]["hold_s"]}
        kick = SCHEMES[key][3] if kick is None else kick
        preset = scheme.get("preset", False)
        phases = (self.phases if phases is None else phases) if preset else (0.0,)
        taps = (taps or ("search",)) if preset else ("search",)
        return scheme, switch, kick, phases, taps

    def worst(self, key, timer, tag=None, extra=None, switch=None, kick=None, taps=None, phases=None):
        """Worst step over the 24 steps, the release phases and the taps, and every step's result"""
        cache_key = (key, tag, timer, taps, phases)
        if cache_key in self.cache:
            return self.cache[cache_key]
        extra = dict(extra or {})
        nulled = extra.pop("offsets", None) == "nulled"
        p = self.nulled() if nulled else self.p
        if "drift_taps" in extra:
            extra["drift_v"] = extra.pop("drift_taps") * settle.tap_step(p)
        scheme, switch, kick, phases, taps = self.options(key, extra, switch, kick, taps, phases)
        results = []
        for tap in taps:
            for phase in phases:
                options = dict(scheme, release_phase=phase)
                if tap != "search":
                    options["tap"] = tap * settle.tap_step(self.p)
                if options.get("switch_charge") == "by-k":
                    options["switch_charge"] = self.charges(timer, nulled)
                node, rule = kick if kick else ("vctrl", "nominal")
                sweep = settle.sweep(p, timer, bool(kick), switch=switch, kick_node=node, kick_rule=rule,
                                     scheme=options)
                for result in sweep["steps"]:
                    results.append(dict(result, phase=phase, tap=tap))
        worst = max(results, key=lambda r: r["settle_ns"])
        self.cache[cache_key] = (worst, results)
        return worst, results

    def charges(self, timer, nulled=False):
        """Charge by k on vctrl at int_mode that brings the mean frequency error of C1 and C2, once
        they share their charge, to zero on the preset scheme at TIMER"""
        if nulled:
            _, results = self.worst("preset", timer, "offset-nulled", extra=QUIET["offset-nulled"][1])
        else:
            _, results = self.worst("preset", timer)
        lf = self.p["filter"]
        total = lf["c1_f"] + lf["c2_f"]
        charges = {}
        for k in range(4):
            errors = [r["switch_equalised_ppm"] for r in results if r["to"] % 4 == k]
            kvco = [self.p["ring"]["channels"][str(r["to"])]["kvco_hz_v"] / self.p["ring"]["channels"][str(r["to"])]["freq_hz"]
                    for r in results if r["to"] % 4 == k]
            mean = sum(errors) / len(errors) * 1e-6
            charges[k] = -mean / (sum(kvco) / len(kvco)) * total
        return charges


def _worst(path, phases, key, timer, tag, options):
    p = parameters.load(path)
    return Runner(p, p["corner"], phases, path).worst(key, timer, tag, **options)


def fill(runners, key, timers, tag=None, **options):
    """Run every file at TIMERS side by side on the pool, when there is one"""
    if POOL is None:
        return
    waiting = []
    for runner in runners:
        for timer in timers:
            cache_key = (key, tag, timer, options.get("taps"), options.get("phases"))
            if cache_key not in runner.cache:
                waiting.append((runner, cache_key, POOL.submit(_worst, runner.path, runner.phases, key, timer,
                                                                tag, options)))
    for runner, cache_key, future in waiting:
        runner.cache[cache_key] = future.result()


def by_k(results, field):
    """Largest magnitude of FIELD for the steps into each k"""
    table = {}
    for k in range(4):
        values = [abs(r[field]) for r in results if r["to"] % 4 == k and r[field] is not None]
        table[k] = max(values) if values else None
    return table


def choose(worst_of, timers):
    """TIMER whose worst step over every file is at most LIMIT_NS and within ROW_NS at TIMER +-10.

    WORST_OF(timer) gives the worst step over every file. Returns the chosen TIMER (or None),
    and the best TIMER by its own worst step with its figures."""
    rows = []
    for timer in timers:
        here = worst_of(timer)
        if here > LIMIT_NS:
            rows.append((timer, here, None))
            continue
        around = max(worst_of(timer - TIMER_MOVE), worst_of(timer + TIMER_MOVE))
        rows.append((timer, here, around))
    passing = [row for row in rows if row[2] is not None and row[2] <= ROW_NS]
    chosen = min(passing, key=lambda row: (max(row[1], row[2] - MARGIN_NS), row[0])) if passing else None
    best = min(rows, key=lambda row: (row[1], row[0]))
    return chosen, best, rows


def sweep_timer(runners, key, label, timers, tag=None, **options):
    """Worst step of each file at each TIMER, printed, and the worst over the files"""
    say(f"{label}: worst step in ns at each TIMER, by file")

    def worst_of(timer):
        values = []
        for runner in runners:
            worst, _ = runner.worst(key, timer, tag, **options)
            values.append(worst["settle_ns"])
        return max(values)

    def show(timer):
        parts = []
        for runner in runners:
            worst, _ = runner.worst(key, timer, tag, **options)
            parts.append(f"{runner.name} {text(worst['settle_ns'])} ({worst['from']} to {worst['to']})")
        print(f"timer {timer:>4}: " + ", ".join(parts), flush=True)

    fill(runners, key, timers, tag, **options)
    for timer in timers:
        show(timer)
    coarse_best = min(timers, key=lambda t: (worst_of(t), t))
    fine = [t for t in range(coarse_best - FINE_REACH, coarse_best + FINE_REACH + 1, 2) if t not in timers and t > 0]
    fill(runners, key, fine, tag, **options)
    for timer in fine:
        show(timer)
    every = sorted(set(timers) | set(fine))
    within = [t for t in every if worst_of(t) <= LIMIT_NS]
    fill(runners, key, [t + move for t in within for move in (-TIMER_MOVE, TIMER_MOVE)], tag, **options)
    chosen, best, rows = choose(worst_of, every)
    return chosen, best


def tap_table(p, name):
    say(f"{name}: taps that the search keeps, counting clk_fb over {settle.SEARCH_CYCLES} reference cycles")
    worst = 0.0
    for ratio in range(20, 33):
        curve = settle.curves(p)[settle.channel_band(p, ratio)]
        code, counts = settle.search_tap(p, ratio, curve)
        lock = curve.vctrl_at(ratio * settle.F_REF / 4)
        error = (settle.tap_voltage(p, code) - lock) * 1e3
        worst = max(worst, abs(error))
        near = " ".join(str(counts[c]) for c in range(max(0, code - 1), min(31, code + 1) + 1))
        print(f"ratio {ratio}: lock {lock * 1e3:.1f} mV, tap {code} ({settle.tap_voltage(p, code) * 1e3:.1f} mV), "
              f"error {error:+.2f} mV, counts near it {near}", flush=True)
    print(f"{name}: largest preset error from the search {worst:.2f} mV, a tap is "
          f"{settle.tap_step(p) * 1e3:.2f} mV")


def report(runners, key, label, timer, tag=None, **options):
    """Worst step, first integer error and the switch's frequency error by k, at TIMER and TIMER +-10"""
    fill(runners, key, [timer - TIMER_MOVE, timer, timer + TIMER_MOVE], tag, **options)
    for runner in runners:
        figures = []
        for moved in (timer - TIMER_MOVE, timer, timer + TIMER_MOVE):
            worst, results = runner.worst(key, moved, tag, **options)
            figures.append(f"{moved} {text(worst['settle_ns'])} ({worst['from']} to {worst['to']})")
        worst, results = runner.worst(key, timer, tag, **options)
        after = by_k(results, "switch_error_ppm")
        before = by_k(results, "pre_switch_ppm")
        first = by_k(results, "first_integer_error_ps")
        print(f"{label}, {runner.name}: worst step at TIMER " + ", ".join(figures), flush=True)
        print(f"{label}, {runner.name}, TIMER {timer}: switch error by k (ppm, after the switch; before it) "
              + ", ".join(f"{k}: {text(after[k], 0)}; {text(before[k], 0)}" for k in range(4))
              + "; first integer error by k (ps) " + ", ".join(f"{k}: {text(first[k], 1)}" for k in range(4)),
              flush=True)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.scheme")
    parser.add_argument("files", nargs="+", help="parameter files, one a corner")
    parser.add_argument("--timers", type=int, nargs="+", default=list(COARSE), help="coarse TIMER grid")
    parser.add_argument("--timer", type=int, default=None, help="TIMER of the quiet-switch and spread runs, "
                        "else the one chosen for the preset scheme")
    parser.add_argument("--quiet", nargs="*", default=list(QUIET_DEFAULT), help="quiet-switch measures to run")
    parser.add_argument("--no-spread", action="store_true", help="leave out the preset error spread")
    parser.add_argument("--no-fallback", action="store_true", help="leave out the kick into C2")
    parser.add_argument("--drifts", type=float, nargs="*", default=list(DRIFTS), help="common drifts in taps")
    parser.add_argument("--at-timer-only", action="store_true", help="no TIMER sweeps, only the runs at --timer")
    parser.add_argument("--sweep-quiet", nargs="*", default=[], help="quiet-switch measures to sweep over TIMER")
    parser.add_argument("--phases", type=float, nargs="+", default=list(PHASES),
                        help="release phases in shares of an oscillator period")
    parser.add_argument("--jobs", type=int, default=1, help="processes at once")
    args = parser.parse_args()
    if not all(0 <= phase < 1 for phase in args.phases):
        parser.error("a release phase is a share of one oscillator period, from 0 up to 1")
    if args.at_timer_only and args.timer is None:
        parser.error("--at-timer-only needs --timer")
    global POOL
    if args.jobs > 1:
        POOL = ProcessPoolExecutor(args.jobs)
    unknown = (set(args.quiet) | set(args.sweep_quiet)) - set(QUIET)
    if unknown:
        parser.error(f"unknown quiet-switch measures {sorted(unknown)}")
    try:
        runners = []
        for path in args.files:
            p = parameters.load(path)
            name = p["corner"]
            if not dynamics(p):
                say(f"{name}: the file holds no pump recovery, so the pump changes current at once")
            tap_table(p, name)
            runners.append(Runner(p, name, args.phases, path))

        # preset scheme over TIMER
        label = SCHEMES["preset"][0]
        if not args.at_timer_only:
            chosen, best = sweep_timer(runners, "preset", label, args.timers)
            summary(label, chosen, best)
        timer = args.timer or (chosen or best)[0]
        report(runners, "preset", label, timer)

        # preset error spread and quiet-switch measures at that TIMER
        if not args.no_spread:
            spread = f"{label}, preset error over +-half a tap"
            report(runners, "preset", spread, timer, "spread", taps=TAP_SPREAD)
        for drift in args.drifts:
            for runner in runners:
                say(f"{runner.name}: drift of {drift:+.1f} taps ({drift * settle.tap_step(runner.p) * 1e3:+.1f} mV), "
                    f"tracked as {round(drift):+d}")
            extra = {"drift_v": None, "drift_taps": drift}
            report(runners, "preset", f"{label}, drift of {drift:+.1f} taps", timer, f"drift{drift:+.1f}",
                   extra=extra)
        for name in args.quiet:
            what, extra, switch = QUIET[name]
            report(runners, "preset", f"{label}, {what}", timer, name, extra=extra, switch=switch)
            if name == "offset-nulled":
                for runner in runners:
                    nulled = runner.nulled()["pump"]["offset_a"]
                    print(f"{runner.name}: nulling offset less the file's, uA, by ratio " + ", ".join(
                        f"{r}: {(nulled[str(r)] - runner.p['pump']['offset_a'][str(r)]) * 1e6:+.2f}"
                        for r in range(20, 33) if r % 4), flush=True)
            if name in ("charge-by-k", "nulled-charge", "nulled-charge-c2"):
                for runner in runners:
                    charges = runner.charges(timer, name != "charge-by-k")
                    print(f"{runner.name}: switch charge by k " + ", ".join(
                        f"{k}: {charges[k] * 1e15:+.2f} fC" for k in range(4)), flush=True)
        report(runners, "preset", f"{label}, release at phase 0 only", timer, "phase-0", phases=(0.0,))
        for name in args.sweep_quiet:
            what, extra, switch = QUIET[name]
            chosen, best = sweep_timer(runners, "preset", f"{label}, {what}", args.timers, name, extra=extra,
                                       switch=switch)
            summary(f"{label}, {what}", chosen, best)
            report(runners, "preset", f"{label}, {what}", (chosen or best)[0], name, extra=extra, switch=switch)

        # fallback
        if not args.no_fallback and not args.at_timer_only:
            label = SCHEMES["fallback"][0]
            chosen, best = sweep_timer(runners, "fallback", label, args.timers)
            summary(label, chosen, best)
            report(runners, "fallback", label, (chosen or best)[0])
    except (parameters.ParameterError, settle.ModelError, ValueError, OSError) as exc:
        print(f"scheme: failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        if POOL is not None:
            POOL.shutdown()
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    say(f"CPU time {sum(u.ru_utime + u.ru_stime for u in usage) / 60:.1f} minutes for {len(args.files)} files")


def summary(label, chosen, best):
    if chosen:
        print(f"chosen_timer ({label}) = {chosen[0]}, worst {text(chosen[1])} ns, "
              f"{text(chosen[2])} ns at TIMER +-{TIMER_MOVE}", flush=True)
    else:
        print(f"chosen_timer ({label}) = none, best TIMER {best[0]} with {text(best[1])} ns", flush=True)


if __name__ == "__main__":
    main()
