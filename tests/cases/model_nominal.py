"""Nominal model parameters"""

import json
import math
from pathlib import Path

import numpy as np

ICP = 20e-6
KVCO_OVER_F = 0.6
BAND_STEP = 1.075
BAND_0_MIDDLE_HZ = 1.9e9
MIDDLE_V = 0.325
C_BY_K = {0: 0.0, 1: 1.5, 2: 1.0, 3: -0.5}

# switch hold after frac falls, typed in from the filter testbench at tt
HOLD = 4.7e-9


def frequency(band, vctrl):
    return BAND_0_MIDDLE_HZ * BAND_STEP ** band * np.exp(KVCO_OVER_F * (np.asarray(vctrl) - MIDDLE_V))


def lock_point(band, target):
    return MIDDLE_V + math.log(target / float(frequency(band, MIDDLE_V))) / KVCO_OVER_F


def channels():
    table = {}
    for ratio in range(20, 33):
        target = 125e6 * ratio
        band = min(range(16), key=lambda b: abs(lock_point(b, target) - MIDDLE_V))
        vctrl = lock_point(band, target)
        f_low, f_high = (float(frequency(band, v)) for v in (0.20, 0.45))
        table[str(ratio)] = {"band": band, "vctrl_v": round(vctrl, 6), "freq_hz": target,
                             "kvco_hz_v": KVCO_OVER_F * target,
                             "kvco_low_hz_v": KVCO_OVER_F * f_low, "kvco_high_hz_v": KVCO_OVER_F * f_high,
                             "f_low_hz": f_low, "f_high_hz": f_high}
    return table


def phase_noise(carrier):
    # -92 dBc/Hz at 1 MHz from 3.2 GHz, falling 20 dB a decade above 100 kHz and 30 below
    offsets = np.logspace(3, 9, 25)
    level = -92 + 20 * np.log10(carrier / 3.2e9) - 20 * np.log10(offsets / 1e6)
    level += np.where(offsets < 1e5, -10 * np.log10(offsets / 1e5), 0.0)
    return {"carrier_hz": carrier, "offset_hz": offsets.tolist(), "dbc_hz": level.round(3).tolist()}


def parameters():
    table = channels()
    bands = sorted({entry["band"] for entry in table.values()})
    used = sorted({b + step for b in bands for step in (-1, 0, 1)} & set(range(16)))
    vctrl = np.round(np.arange(0.15, 0.5501, 0.01), 3)
    freq = np.logspace(3, 9, 13)

    # channel offsets, 4 Icp c / (4N+k), drawn out of vctrl for positive c
    offsets = {str(r): -4 * ICP * C_BY_K[r % 4] / r + 0.0 for r in range(20, 33)}

    # Pump noise is 4kT gamma gm for two sources with gm/I = 10 per volt and gamma = 1.
    pump_noise = 2 * 4 * 1.380649e-23 * 298.15 * 10 * ICP
    return {
        "note": "typed in from the plan's nominal values by tests/cases/model_nominal.py; "
                "noise and leakage are round estimates, not measurements; the filter's hold is typed "
                "in from the filter testbench's figure at tt",
        "corner": "nominal", "process": "tt", "vdd": 0.70, "temp": 25.0, "rscale": 1.0, "cscale": 1.0,
        "source": "typed in",
        "filter": {"r_int_ohm": 21600.0, "r_frac_ohm": 5400.0, "c1_f": 0.26e-12, "c2_f": 8.5e-12,
                   "hold_s": HOLD},
        "pump": {"icp_int_a": ICP, "icp_frac_a": 4 * ICP, "offset_a": offsets, "leak_int_a": 0.5e-9,
                 "noise": {"freq_hz": freq.tolist(), "int_a2_hz": [pump_noise] * freq.size,
                           "frac_a2_hz": [4 * pump_noise] * freq.size},
                 "on_time_s": 30e-12},
        "ring": {"channels": table,
                 "curves": {str(b): {"vctrl_v": vctrl.tolist(), "freq_hz": frequency(b, vctrl).tolist()}
                            for b in used},
                 "phase_noise": [phase_noise(3.125e9), phase_noise(3.25e9)]},
        "delays": {"divider_s": 35e-12, "mode_divider_s": 60e-12, "detector_s": 40e-12},
    }


if __name__ == "__main__":
    target = Path(__file__).with_suffix(".json")
    target.write_text(json.dumps(parameters(), indent=1) + "\n")
    print(f"model_nominal: wrote {target}")
