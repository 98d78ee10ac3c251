"""Integer-mode phase noise and jitter"""

import math

import numpy as np

from .loop import filter_impedance, mode_settings, open_loop

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 62.5e6)
POINTS = 2000


class NoiseError(ValueError):
    pass


def log_interpolate(f, freq, values_db, what):
    """Interpolate a level in dB linearly against log frequency, inside the given span only"""
    freq = np.asarray(freq, dtype=float)
    if f[0] < freq[0] * 0.999 or f[-1] > freq[-1] * 1.001:
        raise NoiseError(f"{what} spans {freq[0]:.3g} to {freq[-1]:.3g} Hz, "
                         f"not {f[0]:.3g} to {f[-1]:.3g} Hz")
    return np.interp(np.log(f), np.log(freq), np.asarray(values_db, dtype=float))


def integrated_jitter(offset_hz, dbc_hz, carrier_hz):
    """RMS jitter (s) of a single-sideband level L(f) in dBc/Hz over the given offsets"""
    # sigma_phi^2 = integral of 2 L(f) df, jitter = sigma_phi / (2 pi f0)
    s_phi = 2 * 10 ** (np.asarray(dbc_hz) / 10)
    variance = np.trapezoid(s_phi, offset_hz)
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def carrier_channel(p, carrier_hz):
    ratio = round(carrier_hz / 125e6)
    if str(ratio) in p["ring"]["channels"]:
        return ratio
    nearest = min(p["ring"]["channels"], key=lambda key: abs(int(key) * 125e6 - carrier_hz))
    return int(nearest)


def ring_noise(p, carrier_hz):
    for entry in p["ring"]["phase_noise"]:
        if abs(entry["carrier_hz"] - carrier_hz) <= 1e-6 * carrier_hz:
            return entry
    carriers = ", ".join(f"{entry['carrier_hz']:.4g}" for entry in p["ring"]["phase_noise"])
    raise NoiseError(f"no ring phase noise at {carrier_hz:.4g} Hz (have {carriers})")


def jitter(p, carrier_hz):
    """Integrated jitter of the locked integer-mode loop from 10 kHz to 62.5 MHz.

    This is an estimate from simulated device noise. The ring's free-running phase noise is
    shaped by the loop's high-pass, and the pump's current noise (both sources on, for the
    share of each detector period that they are on) and the zero resistor's thermal noise
    by their own transfer functions to the output phase. The loop is the channel nearest the
    carrier, with Kvco at its lock point.
    """
    ratio = carrier_channel(p, carrier_hz)
    channel = p["ring"]["channels"][str(ratio)]
    kvco = channel["kvco_hz_v"]
    icp, r, n, period = mode_settings(p, "integer", ratio)
    c1, c2 = p["filter"]["c1_f"], p["filter"]["c2_f"]
    f = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), POINTS)
    s = 2j * math.pi * f
    gain = open_loop(f, icp, r, c1, c2, kvco, n, period)
    rejection = 1 / (1 + gain)

    # ring, high-passed by the loop
    entry = ring_noise(p, carrier_hz)
    ring = 2 * 10 ** (log_interpolate(f, entry["offset_hz"], entry["dbc_hz"], "ring phase noise") / 10)
    s_phi = {"ring": ring * np.abs(rejection) ** 2}

    # pump current noise, on for a share of each comparison
    noise = p["pump"]["noise"]
    psd = 10 ** (log_interpolate(f, noise["freq_hz"], 10 * np.log10(noise["int_a2_hz"]), "pump noise") / 10)
    duty = min(1.0, p["pump"]["on_time_s"] / period)
    # phi_out / i_n = Z(s) (2 pi Kvco / s) / (1 + G)
    to_phase = filter_impedance(s, r, c1, c2) * 2 * math.pi * kvco / s * rejection
    s_phi["pump"] = psd * duty * np.abs(to_phase) ** 2

    # zero resistor, 4kTR in series with C2
    kelvin = p["temp"] + 273.15
    # vctrl / v_n = C2 / ((C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    divider = c2 / ((c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    s_phi["resistor"] = 4 * BOLTZMANN * kelvin * r * np.abs(divider * 2 * math.pi * kvco / s * rejection) ** 2

    # single-sideband levels and integrals
    s_phi["total"] = sum(s_phi.values())
    dbc = {name: 10 * np.log10(values / 2) for name, values in s_phi.items()}
    by_source = {name: integrated_jitter(f, dbc[name], carrier_hz) for name in ("ring", "pump", "resistor")}
    return {"rms_s": integrated_jitter(f, dbc["total"], carrier_hz), "by_source": by_source,
            "offset_hz": f, "dbc_hz": dbc, "ratio": ratio}
