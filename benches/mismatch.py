"""Threshold mismatch on the transistors of chosen subcircuits"""

import math
import re

import numpy as np

SIGMA_V = 0.030
DEVICE = re.compile(r"^(N\S*)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+([np]mos_\w+)\b(.*)$", re.I)
BLOCK = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", re.I | re.M | re.S)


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


def _instance_target(line):
    """Subcircuit that an X line calls: the last word before any name=value"""
    words = [w for w in line.split() if "=" not in w]
    return words[-1].lower() if words and words[0][0] in "Xx" else None


def _split_instances(netlist, wanted):
    """Give every instance of a chosen subcircuit inside another chosen one a copy of its own.

    Returns the netlist and the names of the subcircuits that were split.

    A delvtrand written into a subcircuit's body is shared by all of its instances, so each
    instance of, say, the ring's bank must call its own copy to draw its own offsets."""
    blocks = {m.group(1).lower(): m.group(0) for m in BLOCK.finditer(netlist)}
    copies = []
    for parent in wanted:
        if parent not in blocks:
            continue
        lines = blocks[parent].splitlines()
        changed = False
        for index, line in enumerate(lines):
            child = _instance_target(line)
            if child in wanted and child in blocks and child != parent:
                name = f"{child}__{line.split()[0].lower()}"
                header, rest = blocks[child].split("\n", 1)
                copies.append(re.sub(r"^(\.subckt\s+)\S+", rf"\g<1>{name}", header, flags=re.I)
                              + "\n" + rest)
                words = line.split()
                position = max(i for i, w in enumerate(words) if w.lower() == child)
                words[position] = name
                lines[index] = " ".join(words)
                changed = True
        if changed:
            netlist = netlist.replace(blocks[parent], "\n".join(lines))
    return netlist + ("\n" + "\n".join(copies) if copies else ""), {c.split("__")[0] for c in
                                                                    re.findall(r"^\.subckt\s+(\S+__\S+)", "\n".join(copies), re.I | re.M)}


def apply(netlist, cells, seed):
    """NETLIST with delvtrand on every transistor of CELLS, drawn from SEED; returns (text, count)"""
    rng = np.random.default_rng(seed)
    wanted = {cell.lower() for cell in cells}
    netlist, split = _split_instances(netlist, wanted)
    found = set()
    inside = None
    count = 0
    out = []
    for line in netlist.splitlines():
        head = line.split()[:2]
        if head and head[0].lower() == ".subckt":
            name = head[1].lower() if len(head) > 1 else None
            inside = name.split("__")[0] if name else None
            if inside in wanted:
                found.add(inside)
            # The original of a split subcircuit is no longer called from the chosen cells.
            if name in split:
                inside = None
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
