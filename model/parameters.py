"""Model parameter file"""

import json
import math
from pathlib import Path

RATIOS = range(20, 33)
WINDOW_V = (0.20, 0.45)

TOP_TEXT = ("corner", "process", "source")
TOP_NUMBERS = ("vdd", "temp", "rscale", "cscale")
FILTER_KEYS = ("r_int_ohm", "r_frac_ohm", "c1_f", "c2_f", "hold_s")
PUMP_NUMBERS = ("icp_int_a", "icp_frac_a", "leak_int_a", "on_time_s")
NOISE_KEYS = ("freq_hz", "int_a2_hz", "frac_a2_hz")
CHANNEL_NUMBERS = ("vctrl_v", "freq_hz", "kvco_hz_v", "kvco_low_hz_v", "kvco_high_hz_v",
                   "f_low_hz", "f_high_hz")
DELAY_KEYS = ("divider_s", "mode_divider_s", "detector_s")
POSITIVE = {"filter": FILTER_KEYS, "pump": ("icp_int_a", "icp_frac_a")}
RECOVERY_DIRECTIONS = ("rise", "fall")


class ParameterError(ValueError):
    pass


def load(path):
    """Read and check a parameter file; channel and band keys stay strings, as in the file"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise ParameterError(f"{path}: cannot read: {exc}") from exc
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as exc:
        raise ParameterError(f"{path}: not JSON: {exc}") from exc
    try:
        return check(raw)
    except ParameterError as exc:
        raise ParameterError(f"{path}: {exc}") from exc


def dump(p, path):
    """Write parameters in the file's own layout"""
    def plain(value):
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [plain(item) for item in value]
        if hasattr(value, "tolist"):
            return value.tolist()
        return value

    Path(path).write_text(json.dumps(plain(p), indent=1) + "\n")


def check(raw):
    if not isinstance(raw, dict):
        raise ParameterError("top level is not an object")
    p = dict(raw)

    # corner
    for key in TOP_TEXT:
        if not isinstance(_get(raw, key, ""), str):
            raise ParameterError(f"{key} is not a string")
    for key in TOP_NUMBERS:
        p[key] = _number(raw, key, "")

    # filter
    section = _section(raw, "filter")
    p["filter"] = dict(section, **{key: _number(section, key, "filter.") for key in FILTER_KEYS})

    # pump
    section = _section(raw, "pump")
    pump = dict(section, **{key: _number(section, key, "pump.") for key in PUMP_NUMBERS})
    offsets = _section(section, "offset_a", "pump.")
    pump["offset_a"] = {str(r): _number(offsets, str(r), "pump.offset_a.") for r in RATIOS}
    noise = _section(section, "noise", "pump.")
    pump["noise"] = {key: _numbers(noise, key, "pump.noise.") for key in NOISE_KEYS}
    _same_length(pump["noise"], "pump.noise")
    _increasing(pump["noise"]["freq_hz"], "pump.noise.freq_hz")
    for key in NOISE_KEYS:
        if min(pump["noise"][key]) <= 0:
            raise ParameterError(f"pump.noise.{key} holds a value that is not positive")
    if pump["on_time_s"] < 0:
        raise ParameterError("pump.on_time_s is negative")
    if "recovery" in section or "frac_pulse_a" in section:
        pump.update(_pump_dynamics(section))
    p["pump"] = pump

    # ring
    ring = _section(raw, "ring")
    channels = _section(ring, "channels", "ring.")
    p["ring"] = dict(ring, channels={}, curves={}, phase_noise=[])
    for r in RATIOS:
        where = f"ring.channels.{r}."
        entry = _section(channels, str(r), "ring.channels.")
        band = _get(entry, "band", where)
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 15:
            raise ParameterError(f"{where}band is not a band number from 0 to 15")
        checked = dict(entry, band=band)
        checked.update({key: _number(entry, key, where) for key in CHANNEL_NUMBERS})
        for key in CHANNEL_NUMBERS[1:]:
            if checked[key] <= 0:
                raise ParameterError(f"{where}{key} is not positive")
        p["ring"]["channels"][str(r)] = checked

    curves = _section(ring, "curves", "ring.")
    for name, entry in curves.items():
        where = f"ring.curves.{name}."
        if name not in {str(band) for band in range(16)}:
            raise ParameterError(f"ring.curves key {name!r} is not a band number")
        if not isinstance(entry, dict):
            raise ParameterError(f"{where[:-1]} is not an object")
        curve = dict(entry, **{key: _numbers(entry, key, where) for key in ("vctrl_v", "freq_hz")})
        _same_length({key: curve[key] for key in ("vctrl_v", "freq_hz")}, where[:-1])
        _increasing(curve["vctrl_v"], f"{where}vctrl_v")
        if min(curve["freq_hz"]) <= 0:
            raise ParameterError(f"{where}freq_hz holds a value that is not positive")
        p["ring"]["curves"][name] = curve
    for r, entry in p["ring"]["channels"].items():
        if str(entry["band"]) not in p["ring"]["curves"]:
            raise ParameterError(f"ring.curves has no curve for band {entry['band']} of channel {r}")

    noise = _get(ring, "phase_noise", "ring.")
    if not isinstance(noise, list) or not noise:
        raise ParameterError("ring.phase_noise is not a list of carriers")
    for index, entry in enumerate(noise):
        where = f"ring.phase_noise[{index}]."
        if not isinstance(entry, dict):
            raise ParameterError(f"{where[:-1]} is not an object")
        checked = dict(entry, carrier_hz=_number(entry, "carrier_hz", where))
        checked.update({key: _numbers(entry, key, where) for key in ("offset_hz", "dbc_hz")})
        _same_length({key: checked[key] for key in ("offset_hz", "dbc_hz")}, where[:-1])
        _increasing(checked["offset_hz"], f"{where}offset_hz")
        if checked["offset_hz"][0] <= 0:
            raise ParameterError(f"{where}offset_hz starts at a value that is not positive")
        p["ring"]["phase_noise"].append(checked)

    # delays
    section = _section(raw, "delays")
    p["delays"] = dict(section, **{key: _number(section, key, "delays.") for key in DELAY_KEYS})

    # signs
    for name, keys in POSITIVE.items():
        for key in keys:
            if p[name][key] <= 0:
                raise ParameterError(f"{name}.{key} is not positive")
    return p


def _pump_dynamics(section):
    """The pump's recovery shares after frac rises and falls, and its fractional pulse current"""
    pulse = _number(section, "frac_pulse_a", "pump.")
    if pulse <= 0:
        raise ParameterError("pump.frac_pulse_a is not positive")
    recovery = _section(section, "recovery", "pump.")
    checked = {}
    for direction in RECOVERY_DIRECTIONS:
        where = f"pump.recovery.{direction}."
        shape = _section(recovery, direction, "pump.recovery.")
        times = _numbers(shape, "t_s", where)
        _increasing(times, f"{where}t_s")
        if times[0] != 0:
            raise ParameterError(f"{where}t_s does not start at the edge")
        entry = dict(shape, t_s=times)
        for side in ("up", "dn"):
            entry[side] = _numbers(shape, side, where, least=1)
            if len(entry[side]) != len(times) - 1:
                raise ParameterError(f"{where}{side} needs one share for each interval of t_s")
        checked[direction] = entry
    return {"recovery": checked, "frac_pulse_a": pulse}


def _get(section, key, where):
    if key not in section:
        raise ParameterError(f"missing key {where}{key}")
    return section[key]


def _section(section, key, where=""):
    value = _get(section, key, where)
    if not isinstance(value, dict):
        raise ParameterError(f"{where}{key} is not an object")
    return value


def _number(section, key, where):
    value = _get(section, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}{key} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{where}{key} is not finite")
    return float(value)


def _numbers(section, key, where, least=2):
    values = _get(section, key, where)
    if not isinstance(values, list) or len(values) < least:
        raise ParameterError(f"{where}{key} is not a list of {'two' if least == 2 else least} or more numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{where}{key} holds {value!r}, not a finite number")
    return [float(value) for value in values]


def _same_length(lists, where):
    lengths = {len(values) for values in lists.values()}
    if len(lengths) != 1:
        raise ParameterError(f"{where}: lists of different lengths {sorted(lengths)}")


def _increasing(values, where):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ParameterError(f"{where} is not strictly increasing")
