#!/usr/bin/env python3
"""Supply power at 3.2 GHz"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngrun  # noqa: E402
import ring  # noqa: E402
import spine  # noqa: E402
from ngrun import ROOT, SimError, say  # noqa: E402

BENCH = "power"
TARGET_GHZ = 3.2
T_REF = 2e-9
HOLD_OHMS = 200

# step limits tried in turn when ngspice stops with a time-step failure
STEPS = [5e-12, 3e-12, 2e-12]

# The bias starts within 19 ns from zero, so the supply is averaged over two integer reference
# periods (8 ns each) from 20 ns on.
WINDOWS = [(20e-9, 28e-9), (28e-9, 36e-9)]
STOP = WINDOWS[-1][1]
SETTLED = 0.03

WAVES = ["v(xcore.outp)", "v(spine)", "v(div_out)", "v(watch)", "v(xcore.pfd_ref)", "v(xcore.pfd_fb)",
         "v(sample)", "i(vdd)"]

SEGMENT_LINES = [f"seg{k}" for k in reversed(range(ring.SEGMENTS))]
CONTROL_LINES = ["nsel1", "nsel0", "mc", "offset5", "offset4", "offset3", "offset2", "offset1",
                 "offset0", "int_mode", "start_n", "preset", "pfd_en", "gate_en"]
PRESET_LINES = ([f"tap{k}" for k in reversed(range(5))] + [f"track{k}" for k in reversed(range(5))]
                + ["offset_en", "div_hold", "preset_en"])
OTHER_LINES = CONTROL_LINES + PRESET_LINES + ["en"]


def levels(band):
    """Static logic levels: integer mode with the detector and the spine on, N = 6, both taps at
    vpreset's code 16, the offset, the dividers' hold and the preset buffer off"""
    high = {f"seg{k}": band > k for k in range(ring.SEGMENTS)}
    high.update({name: False for name in OTHER_LINES})
    high.update(nsel0=True, int_mode=True, start_n=True, pfd_en=True, gate_en=True, en=True, tap4=True,
                track4=True)
    return high


def deck(band, vctrl, waves_file, step):
    high = levels(band)
    lines = ["Power at 3.2 GHz, open loop",
             f".include {ROOT / 'circuits/pll_core.sp'}",
             "Vdd vdd 0 {vdd}",
             "Vdrive drive 0 {vdd}"]

    # reference through kit inverters
    lines += [f"Vrefsrc refsrc 0 pulse(0 {{vdd}} 0.5n 30p 30p {T_REF / 2 - 30e-12:.4e} {T_REF:.4e})",
              "Xr1 0 drive refsrc refb INVx1_ASAP7_75t_R",
              "Xr2 0 drive refb ref INVx1_ASAP7_75t_R",
              "Cref1 refb 0 0.15f", "Cref2 ref 0 2f"]

    # logic outputs and clock inputs
    # The logic's own power is not in this figure, so its kit inverters run from drive, not vdd.
    for name in SEGMENT_LINES + OTHER_LINES:
        source = "0" if high[name] else "drive"
        lines += [f"Xdrv_{name} 0 drive {source} {name} INVx1_ASAP7_75t_R", f"Cw_{name} {name} 0 2f"]
    lines += ["Xclkb 0 drive ref clk_ref_b INVx1_ASAP7_75t_R",
              "Xfbb 0 drive div_out clk_fb_b INVx1_ASAP7_75t_R"]

    # monitor sample clock and results
    # The logic's sample is clk_ref divided by 4 and changes on a falling edge of clk_ref, at 1.5 ns
    # and every 2 ns after, so a source at the inverse level stands in for its flop.
    lines += [f"Vsample_in sample_in 0 pulse({{vdd}} 0 {T_REF * 0.75:.4e} 30p 30p "
              f"{2 * T_REF - 30e-12:.4e} {4 * T_REF:.4e})",
              "Xdrv_sample 0 drive sample_in sample INVx1_ASAP7_75t_R", "Cw_sample sample 0 2f",
              "Xhighb 0 drive vctrl_high vctrl_high_b INVx1_ASAP7_75t_R",
              "Xlowb 0 drive vctrl_low vctrl_low_b INVx1_ASAP7_75t_R",
              "Xfollowb 0 drive follow follow_b INVx1_ASAP7_75t_R"]

    # hold vctrl
    # The loop is open: a bench source holds vctrl through 200 ohms at the point that the band search
    # found for 3.2 GHz, and the pump's 20 uA moves it by 4 mV at most.
    lines += [f"Vhold hold 0 {vctrl:.4f}", f"Rhold hold vctrl {HOLD_OHMS}"]

    # core and spine load
    ports = " ".join(SEGMENT_LINES + CONTROL_LINES + ["sample"] + PRESET_LINES)
    lines += [f"Xcore ref en {ports} div_out spine vctrl vctrl_high vctrl_low follow watch vdd 0 pll_core",
              "Cspine spine 0 200f",
              f".ic v(vctrl)={vctrl:.4f} v(xcore.xfilter.nz)={vctrl:.4f} v(xcore.outp)=0 v(xcore.outn)={{vdd}}",
              ".options method=trap",
              f".tran 1p {STOP:.4e} 0 {step:.1e} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {waves_file} {' '.join(WAVES)}", ".endc", ".end"]
    return "\n".join(lines)


def average_power_mw(t, current, vdd, start, stop):
    """Mean supply power in mW over [START, STOP]; supply current flows out of the source's + node"""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 100:
        raise measure.MeasureError(f"only {np.count_nonzero(inside)} points between {start:.3e} and {stop:.3e} s")
    return float(-np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]) * vdd * 1e3)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    corner = ngrun.Corner(args.corner) if args.corner else ngrun.Corner()

    # find the band and vctrl for 3.2 GHz
    band, vctrl, cpu = spine.operating_point(corner, TARGET_GHZ)
    say(BENCH, f"band {band}, vctrl {vctrl:.4f} V held through {HOLD_OHMS} ohms")

    # run every block open loop
    say(BENCH, f"core and spine for {STOP * 1e9:.0f} ns at {corner.name}")
    # The kit inverters' parasitic nodes can stop a run at a reference edge, as at ff with a 5 ps
    # limit, so the run is repeated with a finer limit after a time-step failure.
    netlist = corner.netlist if corner.under_signoff else ngrun.own_netlist("pll_core")
    for step, finer in zip(STEPS, STEPS[1:] + [None]):
        try:
            ngrun.run(deck(band, vctrl, "power.txt", step), corner, "power", netlist=netlist)
            cpu += ngrun.last_cpu_seconds
            break
        except SimError as error:
            cpu += ngrun.last_cpu_seconds
            if "Timestep too small" not in str(error) or finer is None:
                raise
            say(BENCH, f"time step too small, again with the step held to {finer * 1e12:.0f} ps")
    t, waves = spine.read_waves(corner.workdir / "power.txt", WAVES)

    # measure the frequency it ran at
    start, stop = WINDOWS[0][0], WINDOWS[-1][1]

    def rising(name):
        edges = measure.crossings(t, waves[name], corner.vdd / 2)
        return edges[(edges >= start) & (edges <= stop)]

    edges = rising("v(xcore.outp)")
    if edges.size < 10:
        raise SimError(f"only {edges.size} ring edges in the window")
    ghz = (edges.size - 1) / (edges[-1] - edges[0]) / 1e9

    # check that every clocked block ran
    # The divider counts 6 and each divide-by-4 counts 4, so the detector inputs run near 133 and 125 MHz.
    # The divider's watch output is the ring divided by 8.
    span = stop - start
    expected = {"v(spine)": edges.size, "v(div_out)": ghz * 1e9 * span / 6, "v(watch)": ghz * 1e9 * span / 8,
                "v(xcore.pfd_fb)": ghz * 1e9 * span / 24, "v(xcore.pfd_ref)": span / T_REF / 4,
                "v(sample)": span / T_REF / 4}
    for name, count in expected.items():
        found = rising(name).size
        if abs(found - count) > 1.5:
            raise SimError(f"{name} rose {found} times in the window, about {count:.1f} expected")

    # check that the supply has settled
    parts = [average_power_mw(t, waves["i(vdd)"], corner.vdd, a, b) for a, b in WINDOWS]
    if abs(parts[1] - parts[0]) > SETTLED * parts[1]:
        raise SimError(f"supply power moved from {parts[0]:.3f} to {parts[1]:.3f} mW between windows")

    print(f"ghz = {ghz:.4f}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"power_mw = {average_power_mw(t, waves['i(vdd)'], corner.vdd, start, stop):.4f}")
    say(BENCH, "the logic is RTL, so its power is not in power_mw")
    say(BENCH, f"{cpu:.0f} CPU seconds in ngspice at {corner.name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, measure.MeasureError) as error:
        say(BENCH, f"failed: {error}")
        sys.exit(1)
