# ----------------------------------------------------------------------------
# devices.py    Switch tables of the kit's devices
# ----------------------------------------------------------------------------

import math
import os
import re
import shlex
import shutil
import subprocess
import tempfile
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import click
import numpy as np

KIT       = "sky130"
PDK       = "sky130A"
MODELS    = "libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

DEVICES    = ("nfet_01v8", "pfet_01v8")
LENGTHS_UM = (0.15, 0.25, 0.35)
WIDTH_UM   = 1.0
NODES_V    = tuple(round(0.1 * step, 1) for step in range(20))
ACROSS_V   = 0.05

RESISTANCE  = "resistance_ohm_um"
CAPACITANCE = "gate_capacitance_f_um"
LEAKAGE     = "leakage_a_um"
QUANTITIES  = (RESISTANCE, CAPACITANCE, LEAKAGE)
COLUMNS     = ("corner", "device", "length_um", "quantity", "node_v", "value")

LENGTH_TOLERANCE_UM = 0.001

# The simulator's default gmin of 1e-12 S sits across every junction of each
# instance and does not scale with width. At 1.95 V it adds about 2 pA to a
# drain, more than the whole channel leakage of a long PMOS, so the runs set
# it far below any device current.
GMIN_S = 1e-18

# Gate step, s
STEP_START = 0.5e-9
STEP_RAMP  = 1.0e-9
STEP_STOP  = 4.0e-9
STEP_MAX   = 5.0e-12

# Iteration limits of the simulator, counts
DC_ITERATIONS        = 100
SWEEP_ITERATIONS     = 50
TIMEPOINT_ITERATIONS = 10

CORNER_KEYS   = ("name", "process", "vdd", "temp")
PASSIVE_KEYS  = ("res", "cap", "params")
CAP_CORNERS   = ("typical", "high", "low")
CORNER_NAME   = re.compile(r"[A-Za-z0-9_.-]+$")

BANNER = "# " + "-" * 76

TABLE_PATH = Path(__file__).resolve().parent / "data" / f"devices_{KIT}.tsv"


class DeviceError(ValueError):
    """A corner, a run or a table that can't be used."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    copy_of: str = None     # corner whose run this one shares, differing only in res and cap
    cap: str = field(default="typical", compare=False)     # the kit's capacitor corner, which the tables don't hold

    @property
    def conditions(self):
        return (self.process, self.vdd, self.temp)


def number_text(value):
    return format(value, "g")


def length_text(length):
    return f"{length:.2f}"


def tag(device, length):
    return f"{device[0]}{round(length * 100):03d}"


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def read_corners(paths):
    """Corners of the [[corner]] tables of each file, in order; copies marked."""
    corners = []
    defined = {}
    first_run = {}
    for path in paths:
        for corner in file_corners(path):
            if corner.name in defined:
                raise DeviceError(f"{path}: corner {corner.name} is already defined in {defined[corner.name]}")
            defined[corner.name] = path
            shared = first_run.setdefault(corner.conditions, corner.name)
            if shared != corner.name:
                corner = Corner(corner.name, corner.process, corner.vdd, corner.temp, copy_of=shared, cap=corner.cap)
            corners.append(corner)
    if not corners:
        raise DeviceError("no corners files given")
    return corners


def file_corners(path):
    try:
        with open(path, "rb") as f:
            document = tomllib.load(f)
    except OSError as error:
        raise DeviceError(f"{path}: cannot read: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DeviceError(f"{path}: not TOML: {error}") from None

    kit = document.get("kit", KIT)
    if kit != KIT:
        raise DeviceError(f"{path}: key kit: {kit!r} is not a kit of these tables ({KIT})")
    tables = document.get("corner")
    if not isinstance(tables, list) or not tables:
        raise DeviceError(f"{path}: key corner: no [[corner]] tables")
    return [one_corner(path, index, table) for index, table in enumerate(tables, start=1)]


def one_corner(path, index, table):
    where = f"{path}: corner {index}"
    if not isinstance(table, dict):
        raise DeviceError(f"{where}: not a table")
    if isinstance(table.get("name"), str):
        where = f"{where} ({table['name']})"
    for key in CORNER_KEYS:
        if key not in table:
            raise DeviceError(f"{where}: key {key}: missing")
    for key in table:
        if key not in CORNER_KEYS + PASSIVE_KEYS:
            raise DeviceError(f"{where}: key {key}: not a key of a corner "
                              f"(expected {', '.join(CORNER_KEYS + PASSIVE_KEYS)})")

    name = table["name"]
    if not isinstance(name, str) or not CORNER_NAME.match(name):
        raise DeviceError(f"{where}: key name: {name!r} must be letters, digits, '_', '.' or '-'")
    process = table["process"]
    if process not in PROCESSES:
        raise DeviceError(f"{where}: key process: {process!r} is not a process of {KIT} "
                          f"({', '.join(PROCESSES)})")
    vdd = table["vdd"]
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not (math.isfinite(vdd) and vdd > 0):
        raise DeviceError(f"{where}: key vdd: {vdd!r} is not a positive number of volts")
    temp = table["temp"]
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not (math.isfinite(temp) and temp > -273.15):
        raise DeviceError(f"{where}: key temp: {temp!r} is not a temperature in degrees Celsius")
    cap = table.get("cap", "typical")
    if cap not in CAP_CORNERS:
        raise DeviceError(f"{where}: key cap: {cap!r} is not a capacitor corner of {KIT} ({', '.join(CAP_CORNERS)})")
    return Corner(name, process, float(vdd), float(temp), cap=cap)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def models_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set; it names the folder of the PDKs")
    path = Path(root) / PDK / MODELS
    if not path.is_file():
        raise DeviceError(f"{path}: model library not found")
    return path


def deck(corner, models):
    """The ngspice deck of one corner: every device and length in one run."""
    lines = [
        f"* devices.sp    Switch tables of {KIT} devices at {corner.name}",
        "",
        f".lib {models} {corner.process}",
        f".temp {number_text(corner.temp)}",
        f".option gmin={GMIN_S:g} itl1={DC_ITERATIONS} itl2={SWEEP_ITERATIONS} itl4={TIMEPOINT_ITERATIONS}",
        "",
        f".param vdd    = {number_text(corner.vdd)}",
        f".param across = {ACROSS_V:g}",
        "",
        "Vsupply supply 0 {vdd}",
        "Vnode   node   0 0",
        "Bwell   well   0 V = max({vdd}, v(node) + {across})",
        "",
    ]
    ramp_up = f"PWL(0 0 {STEP_START:g} 0 {STEP_START + STEP_RAMP:g} {{vdd}})"
    ramp_down = f"PWL(0 {{vdd}} {STEP_START:g} {{vdd}} {STEP_START + STEP_RAMP:g} 0)"
    for device in DEVICES:
        model = f"sky130_fd_pr__{device}"
        for length in LENGTHS_UM:
            name = tag(device, length)
            size = f"W={number_text(WIDTH_UM)} L={length_text(length)} nf=1"
            lines.append(f"* {device} L = {length_text(length)} um")
            if device.startswith("n"):
                lines += [
                    f"Vr_{name} r_{name} node {{across}}",
                    f"Xr_{name} r_{name} supply node 0 {model} {size}",
                    f"Vc_{name} c_{name} 0 {ramp_up}",
                    f"Xc_{name} 0 c_{name} 0 0 {model} {size}",
                    f"Vl_{name} l_{name} 0 {{vdd}}",
                    f"Xl_{name} l_{name} 0 0 0 {model} {size}",
                ]
            else:
                lines += [
                    f"Vr_{name} r_{name} node {{across}}",
                    f"Xr_{name} node 0 r_{name} well {model} {size}",
                    f"Vc_{name} c_{name} 0 {ramp_down}",
                    f"Xc_{name} supply c_{name} supply supply {model} {size}",
                    f"Vl_{name} l_{name} 0 0",
                    f"Xl_{name} l_{name} supply supply supply {model} {size}",
                ]
            lines.append("")

    names = [tag(device, length) for device in DEVICES for length in LENGTHS_UM]
    measures = [f"meas tran q_{name} integ i(Vc_{name}) from=0 to={STEP_STOP:g}" for name in names]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        "op",
        "print " + " ".join(f"i(Vl_{name})" for name in names) + " > leakage.txt",
        f"dc Vnode {NODES_V[0]:g} {NODES_V[-1]:g} {NODES_V[1] - NODES_V[0]:g}",
        "wrdata resistance.txt " + " ".join(f"i(Vr_{name})" for name in names),
        f"tran {STEP_MAX:g} {STEP_STOP:g} 0 {STEP_MAX:g}",
        *measures,
        "print " + " ".join(f"q_{name}" for name in names) + " > charge.txt",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def read_printed(path, names):
    """Values of 'name = value' lines that ngspice printed, by lower-case name."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DeviceError(f"{Path(path).name}: not written by ngspice ({error})") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise DeviceError(f"{Path(path).name}:{number}: unparsed line {line.strip()!r}")
        found[match[1].lower()] = parse_number(match[2], f"{Path(path).name}:{number}")
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise DeviceError(f"{Path(path).name}: no value of {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def read_sweep(path, names):
    """Columns of a wrdata file by vector name, with the sweep as 'v-sweep'."""
    try:
        lines = [line for line in Path(path).read_text(encoding="utf-8").splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise DeviceError(f"{Path(path).name}: not written by ngspice ({error})") from None
    if not lines:
        raise DeviceError(f"{Path(path).name}: empty")
    header = [name.lower() for name in lines[0].split()]
    columns = {}
    for name in ["v-sweep"] + list(names):
        if header.count(name.lower()) != 1:
            raise DeviceError(f"{Path(path).name}: no single column {name}")
        columns[name] = header.index(name.lower())
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise DeviceError(f"{Path(path).name}:{number}: {len(fields)} fields, expected {len(header)}")
        rows.append([parse_number(field, f"{Path(path).name}:{number}") for field in fields])
    return {name: [row[column] for row in rows] for name, column in columns.items()}


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DeviceError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DeviceError(f"{where}: {text} is not finite")
    return value


def simulate(corner, models):
    """Run one corner's deck in a folder of its own; return {(device, length, quantity, node): value}."""
    with tempfile.TemporaryDirectory(prefix=f"fumsizer-calibrate-{corner.name}-") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        (folder / "devices.sp").write_text(deck(corner, models))
        try:
            run = subprocess.run(["ngspice", "-b", "devices.sp"], cwd=folder, capture_output=True,
                                 text=True, errors="replace", stdin=subprocess.DEVNULL)
        except OSError as error:
            raise DeviceError(f"ngspice could not be started: {error.strerror or error}") from None
        if run.returncode != 0:
            tail = " | ".join((run.stdout + run.stderr).strip().splitlines()[-5:])
            raise DeviceError(f"ngspice exited {run.returncode}: {tail}")
        try:
            return tabulate(corner, folder)
        except DeviceError as error:
            tail = " | ".join((run.stdout + run.stderr).strip().splitlines()[-5:])
            raise DeviceError(f"{error}; ngspice said: {tail}") from None


def tabulate(corner, folder):
    names = {(device, length): tag(device, length) for device in DEVICES for length in LENGTHS_UM}
    leakage = read_printed(folder / "leakage.txt", [f"i(Vl_{name})" for name in names.values()])
    charge = read_printed(folder / "charge.txt", [f"q_{name}" for name in names.values()])
    sweep = read_sweep(folder / "resistance.txt", [f"i(Vr_{name})" for name in names.values()])

    nodes = sweep["v-sweep"]
    if len(nodes) != len(NODES_V) or any(abs(a - b) > 1e-9 for a, b in zip(nodes, NODES_V)):
        raise DeviceError(f"resistance.txt: sweep ran {len(nodes)} of {len(NODES_V)} points "
                          f"from {NODES_V[0]:g} V to {NODES_V[-1]:g} V")

    # A source's current is positive into its plus terminal: the gate step
    # draws charge out of the NMOS source and returns it into the PMOS one, and
    # the NMOS drain source supplies its leakage while the PMOS one sinks it.
    values = {}
    for (device, length), name in names.items():
        sense = -1 if device.startswith("n") else 1
        for node, current in zip(NODES_V, sweep[f"i(Vr_{name})"]):
            if current == 0:
                raise DeviceError(f"{device} L {length_text(length)}: no current at node {node:g} V")
            values[device, length, RESISTANCE, node] = ACROSS_V / abs(current) * WIDTH_UM
        quantity = sense * charge[f"q_{name}"] / corner.vdd / WIDTH_UM
        current = sense * leakage[f"i(Vl_{name})"] / WIDTH_UM
        for what, value in ((CAPACITANCE, quantity), (LEAKAGE, current)):
            if not value > 0:
                raise DeviceError(f"{device} L {length_text(length)}: {what} of {value:g} has the wrong sign or is zero")
            values[device, length, what, None] = value
    return values


def simulate_corner(corner, models):
    try:
        return corner.name, simulate(corner, models), None
    except DeviceError as error:
        return corner.name, None, str(error)
    except OSError as error:
        return corner.name, None, f"run folder: {error.strerror or error}"


def simulator_version():
    try:
        run = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, errors="replace",
                             stdin=subprocess.DEVNULL)
    except OSError as error:
        raise DeviceError(f"ngspice could not be started: {error.strerror or error}") from None
    match = re.search(r"ngspice-(\S+)", run.stdout)
    if run.returncode != 0 or not match:
        raise DeviceError(f"ngspice -v exited {run.returncode} without a version line")
    return f"ngspice-{match[1]}"


# ----------------------------------------------------------------------------
# Table file
# ----------------------------------------------------------------------------

def table_text(corners, results, command, version):
    lines = [
        BANNER,
        f"# devices_{KIT}.tsv    Switch tables of {KIT} devices",
        BANNER,
        "# Generated by fumsizer calibrate from ngspice runs; regenerate, do not edit.",
        f"# Command: {command}",
        f"# Simulator: {version}, models $PDK_ROOT/{PDK}/{MODELS}, gmin {GMIN_S:g} S",
        f"# Devices: W = {number_text(WIDTH_UM)} um, nf = 1; each value is per micrometre of width.",
        f"# Resistance: {ACROSS_V * 1000:g} mV across the channel above the node; "
        "NMOS gate at vdd, body at 0; PMOS gate at 0, well at the higher of vdd and its source.",
        "# Gate capacitance: gate charge over a swing of vdd with source, drain and body at the rail of the channel.",
        "# Leakage: drain current with gate, source and body at the rail of the channel and drain at the other.",
        "# Instances carry no ad, as, pd or ps, so BSIM4 gives each junction a saturation current",
        "# of 1e-14 A whatever the width; this sets the floor of leakage and off resistance.",
        "# A corner marked copy differs from the named one only in res and cap, on which",
        "# MOS devices do not depend; it was not run again and its rows repeat that corner's.",
        "#",
    ]
    for corner in corners:
        line = (f"# corner {corner.name} process {corner.process} "
                f"vdd {number_text(corner.vdd)} temp {number_text(corner.temp)}")
        lines.append(line + (f" copy {corner.copy_of}" if corner.copy_of else ""))
    lines.append("\t".join(COLUMNS))

    for corner in corners:
        values = results[corner.copy_of or corner.name]
        for device in DEVICES:
            for length in LENGTHS_UM:
                for node in NODES_V:
                    value = values[device, length, RESISTANCE, node]
                    lines.append("\t".join((corner.name, device, length_text(length), RESISTANCE,
                                            f"{node:.1f}", f"{value:.6e}")))
                for quantity in (CAPACITANCE, LEAKAGE):
                    value = values[device, length, quantity, None]
                    lines.append("\t".join((corner.name, device, length_text(length), quantity,
                                            "", f"{value:.6e}")))
    return "\n".join(lines) + "\n"


class DeviceTables:
    """Switch resistance, gate capacitance and leakage per micrometre, by corner."""

    def __init__(self, path, corners, values):
        self.path = path
        self._corners = corners         # name -> Corner, in file order
        self._values = values           # (corner, device, length, quantity, node) -> value
        self._keys = {}                 # (device, length, corner) as asked -> checked key
        self._logarithms = {}           # (corner, device, length) -> log resistance at each node

    # ------------------------------------------------------------------------
    # Reading
    # ------------------------------------------------------------------------

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            lines = path.read_text(encoding="utf-8").splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise DeviceError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None

        corners = {}
        values = {}
        lines_of = {}
        header = None
        for number, line in enumerate(lines, start=1):
            where = f"{path}:{number}"
            if header is None:
                if line.startswith("# corner "):
                    corner = cls._corner_line(where, line, corners)
                    corners[corner.name] = corner
                elif line.startswith("#") or not line.strip():
                    continue
                elif line.split("\t") == list(COLUMNS):
                    header = number
                else:
                    raise DeviceError(f"{where}: expected the header row {' '.join(COLUMNS)} (tab-separated), "
                                      f"found {line.strip()!r}")
                continue
            if not line.strip():
                continue
            key, value = cls._row(where, line, corners)
            if key in lines_of:
                raise DeviceError(f"{where}: repeats the row of line {lines_of[key]}")
            lines_of[key] = number
            values[key] = value

        if header is None:
            raise DeviceError(f"{path}: no header row {' '.join(COLUMNS)}")
        if not corners:
            raise DeviceError(f"{path}: no '# corner' lines")
        for name in corners:
            for device in DEVICES:
                for length in LENGTHS_UM:
                    wanted = [(RESISTANCE, node) for node in NODES_V] + [(CAPACITANCE, None), (LEAKAGE, None)]
                    for quantity, node in wanted:
                        if (name, device, length, quantity, node) not in values:
                            at = f" at node {node:.1f} V" if node is not None else ""
                            raise DeviceError(f"{path}: missing row {name} {device} L {length_text(length)} "
                                              f"{quantity}{at}")
        return cls(path, corners, values)

    @staticmethod
    def _corner_line(where, line, corners):
        fields = line[1:].split()
        if len(fields) not in (8, 10) or fields[0::2][:4] != ["corner", "process", "vdd", "temp"] \
                or (len(fields) == 10 and fields[8] != "copy"):
            raise DeviceError(f"{where}: expected '# corner NAME process P vdd V temp T [copy NAME]', "
                              f"found {line.strip()!r}")
        name, process = fields[1], fields[3]
        if name in corners:
            raise DeviceError(f"{where}: corner {name} is listed twice")
        if process not in PROCESSES:
            raise DeviceError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
        vdd = parse_number(fields[5], where)
        temp = parse_number(fields[7], where)
        copy_of = fields[9] if len(fields) == 10 else None
        if copy_of is not None and copy_of not in corners:
            raise DeviceError(f"{where}: corner {name} is a copy of {copy_of}, which is not listed above it")
        return Corner(name, process, vdd, temp, copy_of)

    @staticmethod
    def _row(where, line, corners):
        fields = line.split("\t")
        if len(fields) != len(COLUMNS):
            raise DeviceError(f"{where}: {len(fields)} tab-separated fields, expected {len(COLUMNS)}: {line.strip()!r}")
        corner, device, length_field, quantity, node_field, value_field = fields
        if corner not in corners:
            raise DeviceError(f"{where}: corner {corner!r} is not listed in the '# corner' lines")
        if device not in DEVICES:
            raise DeviceError(f"{where}: device {device!r} is not one of {', '.join(DEVICES)}")
        length = parse_number(length_field, where)
        matches = [tabulated for tabulated in LENGTHS_UM if abs(length - tabulated) < 1e-9]
        if not matches:
            raise DeviceError(f"{where}: length {length_field} um is not one of "
                              f"{', '.join(length_text(value) for value in LENGTHS_UM)}")
        if quantity not in QUANTITIES:
            raise DeviceError(f"{where}: quantity {quantity!r} is not one of {', '.join(QUANTITIES)}")
        if quantity == RESISTANCE:
            node = parse_number(node_field, where)
            grid = [tabulated for tabulated in NODES_V if abs(node - tabulated) < 1e-9]
            if not grid:
                raise DeviceError(f"{where}: node {node_field} V is not a node of the table")
            node = grid[0]
        elif node_field:
            raise DeviceError(f"{where}: {quantity} takes no node voltage, found {node_field!r}")
        else:
            node = None
        value = parse_number(value_field, where)
        if value <= 0:
            raise DeviceError(f"{where}: value {value_field} must be above zero")
        return (corner, device, matches[0], quantity, node), value

    # ------------------------------------------------------------------------
    # Look-up
    # ------------------------------------------------------------------------

    def corners(self):
        return list(self._corners)

    def corner(self, name):
        if name not in self._corners:
            raise DeviceError(f"{self.path}: unknown corner {name!r} (tables hold {', '.join(self._corners)})")
        return self._corners[name]

    def _key(self, device, length, corner):
        try:
            return self._keys[device, length, corner]
        except (KeyError, TypeError):
            pass
        key = self._checked_key(device, length, corner)
        self._keys[device, length, corner] = key
        return key

    def _checked_key(self, device, length, corner):
        self.corner(corner)
        if device not in DEVICES:
            raise DeviceError(f"{self.path}: unknown device {device!r} (tables hold {', '.join(DEVICES)})")
        try:
            length = float(length)
        except (TypeError, ValueError):
            raise DeviceError(f"{self.path}: length {length!r} is not a number of micrometres") from None
        for tabulated in LENGTHS_UM:
            if abs(length - tabulated) <= LENGTH_TOLERANCE_UM + 1e-12:
                return corner, device, tabulated
        raise DeviceError(f"{self.path}: no length within 1 nm of {length:g} um "
                          f"(tables hold {', '.join(length_text(value) for value in LENGTHS_UM)})")

    def resistance(self, device, length, corner, node_voltage):
        """Switch resistance in ohm um, log-linear between the two nearest nodes."""
        return float(self.resistances([(device, length)], corner, [node_voltage])[0, 0])

    def resistances(self, devices, corner, node_voltages):
        """resistance of each (device, length) of devices, a column each, at each node voltage, a row each."""
        try:
            voltages = np.array([float(voltage) for voltage in node_voltages])
        except (TypeError, ValueError):
            raise DeviceError(f"{self.path}: node voltages {node_voltages!r} are not all numbers") from None
        outside = ~((voltages >= NODES_V[0]) & (voltages <= NODES_V[-1]))
        if outside.any():
            raise DeviceError(f"{self.path}: node voltage {voltages[outside][0]:.4g} V is outside the table "
                              f"({NODES_V[0]:g} V to {NODES_V[-1]:g} V)")
        nodes = np.array(NODES_V)
        index = np.minimum(np.searchsorted(nodes, voltages, side="right") - 1, len(NODES_V) - 2)
        share = (voltages - nodes[index]) / (nodes[index + 1] - nodes[index])
        found = np.empty((len(voltages), len(devices)))
        for column, (device, length) in enumerate(devices):
            key = self._key(device, length, corner)
            logarithms = self._logarithms.get(key)
            if logarithms is None:
                logarithms = np.log([self._values[(*key, RESISTANCE, node)] for node in NODES_V])
                self._logarithms[key] = logarithms
            below, above = logarithms[index], logarithms[index + 1]
            found[:, column] = np.exp(below + share * (above - below))
        return found

    def gate_capacitance(self, device, length, corner):
        """Gate capacitance in F/um."""
        return self._values[(*self._key(device, length, corner), CAPACITANCE, None)]

    def leakage(self, device, length, corner):
        """Off-state drain leakage in A/um."""
        return self._values[(*self._key(device, length, corner), LEAKAGE, None)]


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def shown_path(path):
    path = os.path.normpath(path)
    return path if not os.path.isabs(path) else os.path.relpath(path)


def calibrate(corner_files, output, jobs=None, progress=print):
    """Run every distinct corner and write the table to output, or nothing."""
    corners = read_corners([Path(path) for path in corner_files])
    output = Path(output)
    if not output.parent.is_dir():
        raise DeviceError(f"{output}: folder {output.parent} does not exist")
    if output.is_dir():
        raise DeviceError(f"{output}: is a folder")
    models = models_path()
    if shutil.which("ngspice") is None:
        raise DeviceError("ngspice is not on PATH")
    version = simulator_version()

    runs = [corner for corner in corners if corner.copy_of is None]
    jobs = jobs or len(os.sched_getaffinity(0))
    results = {}
    with ProcessPoolExecutor(max_workers=min(jobs, len(runs))) as pool:
        futures = [pool.submit(simulate_corner, corner, models) for corner in runs]
        for future in as_completed(futures):
            name, values, reason = future.result()
            if reason is not None:
                pool.shutdown(cancel_futures=True)
                raise DeviceError(f"corner {name}: {reason}")
            results[name] = values
            progress(f"calibrate: {name} done, {len(results)} of {len(runs)}")

    arguments = ["fumsizer", "calibrate"]
    for path in corner_files:
        arguments += ["--corners", shown_path(path)]
    arguments += ["-o", shown_path(output)]
    text = table_text(corners, results, shlex.join(arguments), version)

    handle, temporary = tempfile.mkstemp(dir=output.parent, prefix=f".{output.name}.", suffix=".part")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as f:
            f.write(text)
        os.chmod(temporary, 0o644)
        DeviceTables.load(temporary)
        os.replace(temporary, output)
    except BaseException:
        os.unlink(temporary)
        raise
    for corner in corners:
        if corner.copy_of:
            progress(f"calibrate: {corner.name} copied from {corner.copy_of}, which differs only in res and cap")
    progress(f"calibrate: wrote {shown_path(output)}")
    return corners


@click.command(name="calibrate")
@click.option("--corners", "corner_files", multiple=True, required=True, metavar="FILE",
              help="TOML file of [[corner]] tables; repeat for more files.")
@click.option("-o", "--output", required=True, metavar="PATH", help="Table file to write.")
@click.option("--jobs", type=click.IntRange(min=1), default=None, metavar="N",
              help="Parallel ngspice runs, one thread each; the number of cores if not given.")
def calibrate_command(corner_files, output, jobs):
    """Switch tables of the kit's devices from ngspice, one run a corner."""
    try:
        calibrate(corner_files, output, jobs, progress=click.echo)
    except DeviceError as error:
        raise click.ClickException(str(error))


if __name__ == "__main__":
    calibrate_command()
