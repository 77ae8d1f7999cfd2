# ----------------------------------------------------------------------------
# cells.py    Device sizes read from a cell's schematic
# ----------------------------------------------------------------------------

import re
from pathlib import Path

# Leakage of pfet_01v8 at 85 C falls from 53 nA to 4 pA per um between
# L = 0.15 um and 0.25 um, so 0.25 um is the least length of a PMOS that
# has VDD across it when off.
LEAST_PMOS_LENGTH = 0.25

PARAMETER = re.compile(r"^set\s+(\w+)\((\w+)\)\s+(\S+)\s*$")
DEVICE = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} .*\{name=(\S+) (.*)\}\s*$")
LENGTH = re.compile(r'\bL="tcleval\(\$::(\w+)\((\w+)\)\)"|\bL=([0-9.]+)\b')


class CellError(Exception):
    """A schematic or parameter file that can't be read."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_parameters(path):
    """The Tcl array entries of a parameter file, as {(array, key): value}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CellError(f"{path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = PARAMETER.match(text)
        if not match:
            raise CellError(f"{path}:{number}: not a 'set array(key) value' line: {text}")
        try:
            values[(match[1], match[2])] = float(match[3])
        except ValueError:
            raise CellError(f"{path}:{number}: {match[3]} is not a number") from None
    return values


def device_lengths(schematic, parameters):
    """(instance, symbol, L in um) of each kit transistor in an xschem schematic."""
    schematic = Path(schematic)
    try:
        lines = schematic.read_text().splitlines()
    except OSError as error:
        raise CellError(f"{schematic}: {error.strerror}") from None
    devices = []
    for number, line in enumerate(lines, start=1):
        match = DEVICE.match(line)
        if not match or "fet" not in match[1]:
            continue
        length = LENGTH.search(match[3])
        if not length:
            raise CellError(f"{schematic}:{number}: {match[2]} has no length")
        if length[3]:
            value = float(length[3])
        elif (length[1], length[2]) in parameters:
            value = parameters[(length[1], length[2])]
        else:
            raise CellError(f"{schematic}:{number}: {match[2]} names {length[1]}({length[2]}), "
                            "which the parameter file does not set")
        devices.append((match[2], match[1], value))
    if not devices:
        raise CellError(f"{schematic}: no kit transistor found")
    return devices


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def shortest_pmos(devices):
    """The PMOS of least length, as (instance, L)."""
    pmos = [(name, length) for name, symbol, length in devices if symbol.startswith("pfet")]
    if not pmos:
        raise CellError("the cell has no PMOS")
    return min(pmos, key=lambda device: device[1])


def short_pmos(devices, least=LEAST_PMOS_LENGTH):
    """Every PMOS shorter than least, as (instance, L)."""
    return [(name, length) for name, symbol, length in devices
            if symbol.startswith("pfet") and length < least - 1e-9]
