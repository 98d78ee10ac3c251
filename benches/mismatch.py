"""Threshold mismatch on the transistors of chosen subcircuits"""

import math
import re

import numpy as np

SIGMA_V = 0.030
DEVICE = re.compile(r"^(N\S*)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+([np]mos_\w+)\b(.*)$", re.I)


class MismatchError(ValueError):
    pass


def sigma(nfin, length):
    """Threshold sigma in volts, 30 mV / sqrt(nfin * L / 20 nm)"""
    if nfin <= 0 or length <= 0:
        raise MismatchError(f"device size nfin={nfin} l={length} is not positive")
    return SIGMA_V / math.sqrt(nfin * length / 20e-9)


def _size(params, key):
    match = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)(n|u)?\b", params, re.I)
    if not match:
        raise MismatchError(f"device has no {key}=: {params.strip()}")
    scale = {"n": 1e-9, "u": 1e-6, None: 1.0}[match.group(2) and match.group(2).lower()]
    return float(match.group(1)) * scale


def apply(netlist, cells, seed):
    """NETLIST with delvtrand on every transistor of CELLS, drawn from SEED; returns (text, count)"""
    rng = np.random.default_rng(seed)
    wanted = {cell.lower() for cell in cells}
    found = set()
    inside = None
    count = 0
    out = []
    for line in netlist.splitlines():
        head = line.split()[:2]
        if head and head[0].lower() == ".subckt":
            inside = head[1].lower() if len(head) > 1 else None
            if inside in wanted:
                found.add(inside)
        elif head and head[0].lower() == ".ends":
            inside = None
        elif inside in wanted:
            match = DEVICE.match(line)
            if match:
                if "delvtrand" in line.lower():
                    raise MismatchError(f"device already carries delvtrand: {line}")
                params = match.group(4)
                shift = rng.normal(0.0, sigma(_size(params, "nfin"), _size(params, "l")))
                line = f"{line} delvtrand={shift:.6e}"
                count += 1
        out.append(line)
    missing = wanted - found
    if missing:
        raise MismatchError(f"no .subckt for {sorted(missing)} in the netlist")
    if count == 0:
        raise MismatchError("no transistor found in the chosen cells")
    return "\n".join(out) + "\n", count
