# ----------------------------------------------------------------------------
# topology.py    Reading and expanding a topology description
# ----------------------------------------------------------------------------

import itertools
import math
import re
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

KITS = ("sky130",)

GROUND = "gnd"
OUTPUT = "out"
CHARGE = "charge"
DISCHARGE = "discharge"
PHASES = (CHARGE, DISCHARGE)


class TopologyError(Exception):
    """A description that can't be read or a configuration that is refused."""


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Setting:
    ratio: Fraction
    charge: tuple       # groups in series across the port, each a tuple of parallel capacitors
    discharge: tuple    # branches in parallel across the stage, each a tuple of series capacitors


@dataclass(frozen=True)
class Stage:
    pump: str
    name: str
    capacitors: tuple
    settings: tuple

    @property
    def full_name(self):
        return f"{self.pump}.{self.name}"


@dataclass(frozen=True)
class Pump:
    name: str
    open_circuit: float
    resistance: float
    stages: tuple

    def configurations(self):
        """One configuration for each total ratio above zero, in rising order."""
        found = {}
        for settings in itertools.product(*(stage.settings for stage in self.stages)):
            ratio = sum((setting.ratio for setting in settings), Fraction(0))
            if ratio == 0:
                continue
            configuration = Configuration(self.name, ratio, tuple(zip((s.name for s in self.stages), settings)))
            if ratio in found:
                raise TopologyError(f"pump {self.name}: ratio {ratio} is reached by {found[ratio].label} "
                                    f"and by {configuration.label}; keep one")
            found[ratio] = configuration
        return [found[ratio] for ratio in sorted(found)]

    @property
    def ratios(self):
        return [configuration.ratio for configuration in self.configurations()]


@dataclass(frozen=True)
class Configuration:
    pump: str
    ratio: Fraction
    settings: tuple     # (stage name, Setting) in the pump's stage order

    @property
    def label(self):
        parts = ", ".join(f"{stage} {setting.ratio}" for stage, setting in self.settings)
        return f"{self.pump} {self.ratio} ({parts})"


@dataclass(frozen=True)
class Topology:
    path: Path
    kit: str
    chain: tuple        # stage full names from ground to the output
    load_resistance: float
    pumps: tuple
    specification: Path = None    # limits file named by the description, relative to it

    def pump(self, name):
        for pump in self.pumps:
            if pump.name == name:
                return pump
        raise TopologyError(f"{self.path}: no pump named {name}")

    def stage(self, full_name):
        for pump in self.pumps:
            for stage in pump.stages:
                if stage.full_name == full_name:
                    return stage
        raise TopologyError(f"{self.path}: no stage named {full_name}")


# ----------------------------------------------------------------------------
# Line numbers of keys
# ----------------------------------------------------------------------------

HEADER = re.compile(r"^\s*(\[\[?)\s*([A-Za-z0-9_.-]+)\s*\]\]?\s*(#.*)?$")
ASSIGNMENT = re.compile(r"^\s*([A-Za-z0-9_-]+)\s*=")


def key_lines(text):
    """{path tuple: line} of table headers and keys, array entries counted from 0."""
    lines, counts, current = {}, {}, ()
    for number, line in enumerate(text.splitlines(), start=1):
        header = HEADER.match(line)
        if header:
            names = header[2].split(".")
            path = ()
            for depth, name in enumerate(names):
                path += (name,)
                last = depth == len(names) - 1
                if last and header[1] == "[[":
                    counts[path] = counts.get(path, -1) + 1
                    path += (counts[path],)
                elif not last and path in counts:
                    path += (counts[path],)
            current = path
            lines.setdefault(current, number)
            continue
        assignment = ASSIGNMENT.match(line)
        if assignment:
            lines.setdefault(current + (assignment[1],), number)
    return lines


def dotted(path):
    text = ""
    for part in path:
        text += f"[{part}]" if isinstance(part, int) else (f".{part}" if text else part)
    return text


class Reader:
    """Typed access to the parsed description, with errors that name file, line and key."""

    def __init__(self, path, text):
        self.path = path
        self.lines = key_lines(text)

    def fail(self, path, reason):
        line = None
        for end in range(len(path), -1, -1):
            if path[:end] in self.lines:
                line = self.lines[path[:end]]
                break
        place = f"{self.path}:{line}" if line else f"{self.path}"
        key = f" {dotted(path)}:" if path else ""
        raise TopologyError(f"{place}:{key} {reason}")

    def table(self, data, path, known):
        if not isinstance(data, dict):
            self.fail(path, "must be a table")
        for key in data:
            if key not in known:
                self.fail(path + (key,), f"unknown key; expected one of {', '.join(known)}")
        return data

    def get(self, data, path, key):
        if key not in data:
            self.fail(path, f"missing key {key}")
        return data[key]

    def positive(self, data, path, key):
        value = self.get(data, path, key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            self.fail(path + (key,), f"{value!r} is not a positive number")
        return float(value)

    def name(self, data, path, key):
        value = self.get(data, path, key)
        if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", value):
            self.fail(path + (key,), f"{value!r} is not a name of letters, digits and underscores")
        return value

    def ratio(self, data, path, key):
        value = self.get(data, path, key)
        try:
            if isinstance(value, bool) or not isinstance(value, (int, str)):
                raise ValueError
            ratio = Fraction(value)
        except (ValueError, ZeroDivisionError):
            self.fail(path + (key,), f"{value!r} is not an exact ratio such as 2 or \"4/3\"")
        if ratio < 0:
            self.fail(path + (key,), f"ratio {ratio} is negative")
        return ratio

    def names(self, value, path, what):
        if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
            self.fail(path, f"must be a list of {what}")
        return tuple(value)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path):
    """The checked description of a topology file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TopologyError(f"{path}: can't be read: {getattr(error, 'strerror', None) or error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TopologyError(f"{path}: garbled TOML: {error}") from None
    reader = Reader(path, text)
    reader.table(data, (), ("kit", "chain", "load", "pump", "specification"))

    kit = reader.get(data, (), "kit")
    if kit not in KITS:
        reader.fail(("kit",), f"unknown kit {kit!r}; this tool knows {', '.join(KITS)}")
    load = reader.table(reader.get(data, (), "load"), ("load",), ("resistance",))
    load_resistance = reader.positive(load, ("load",), "resistance")

    pumps_data = reader.get(data, (), "pump")
    if not isinstance(pumps_data, list) or not pumps_data:
        reader.fail(("pump",), "must be one or more [[pump]] tables")
    pumps, capacitors = [], {}
    for index, pump_data in enumerate(pumps_data):
        pumps.append(read_pump(reader, pump_data, ("pump", index), capacitors))
    names = [pump.name for pump in pumps]
    for index, name in enumerate(names):
        if names.index(name) != index:
            reader.fail(("pump", index, "name"), f"pump {name} is named twice")

    stages = {stage.full_name for pump in pumps for stage in pump.stages}
    chain = reader.names(reader.get(data, (), "chain"), ("chain",), "stage names such as solar.integer")
    for name in chain:
        if name not in stages:
            reader.fail(("chain",), f"unknown stage {name}; the stages are {', '.join(sorted(stages))}")
        if chain.count(name) > 1:
            reader.fail(("chain",), f"stage {name} is listed twice")
    for name in sorted(stages - set(chain)):
        reader.fail(("chain",), f"stage {name} is missing from the chain")

    specification = None
    if "specification" in data:
        value = data["specification"]
        if not isinstance(value, str) or not value.strip():
            reader.fail(("specification",), f"{value!r} is not a path to a limits file")
        specification = path.parent / value

    topology = Topology(path, kit, chain, load_resistance, tuple(pumps), specification)
    for index, pump in enumerate(topology.pumps):
        try:
            pump.configurations()
        except TopologyError as error:
            reader.fail(("pump", index), str(error))
    return topology


def read_pump(reader, data, path, capacitors):
    reader.table(data, path, ("name", "open_circuit", "resistance", "stage"))
    name = reader.name(data, path, "name")
    open_circuit = reader.positive(data, path, "open_circuit")
    resistance = reader.positive(data, path, "resistance")
    stages_data = reader.get(data, path, "stage")
    if not isinstance(stages_data, list) or not stages_data:
        reader.fail(path + ("stage",), "must be one or more [[pump.stage]] tables")
    stages = []
    for index, stage_data in enumerate(stages_data):
        stages.append(read_stage(reader, stage_data, path + ("stage", index), name, capacitors))
    stage_names = [stage.name for stage in stages]
    for index, stage_name in enumerate(stage_names):
        if stage_names.index(stage_name) != index:
            reader.fail(path + ("stage", index, "name"), f"stage {stage_name} is named twice in pump {name}")
    return Pump(name, open_circuit, resistance, tuple(stages))


def read_stage(reader, data, path, pump, capacitors):
    reader.table(data, path, ("name", "capacitors", "setting"))
    name = reader.name(data, path, "name")
    owned = reader.names(reader.get(data, path, "capacitors"), path + ("capacitors",), "capacitor names")
    for capacitor in owned:
        if capacitor in capacitors:
            reader.fail(path + ("capacitors",), f"capacitor {capacitor} already belongs to stage {capacitors[capacitor]}")
        capacitors[capacitor] = f"{pump}.{name}"
    settings_data = reader.get(data, path, "setting")
    if not isinstance(settings_data, list) or not settings_data:
        reader.fail(path + ("setting",), "must be one or more [[pump.stage.setting]] tables")
    settings = []
    for index, setting_data in enumerate(settings_data):
        where = path + ("setting", index)
        reader.table(setting_data, where, ("ratio", "charge", "discharge"))
        ratio = reader.ratio(setting_data, where, "ratio")
        phases = []
        for phase in PHASES:
            value = reader.get(setting_data, where, phase)
            if not isinstance(value, list) or not all(isinstance(part, list) for part in value):
                reader.fail(where + (phase,), "must be a list of lists of capacitor names")
            parts = tuple(reader.names(part, where + (phase,), "capacitor names") for part in value)
            used = [capacitor for part in parts for capacitor in part]
            for capacitor in used:
                if capacitor not in owned:
                    reader.fail(where + (phase,), f"capacitor {capacitor} is not one of stage {name}'s ({', '.join(owned)})")
                if used.count(capacitor) > 1:
                    reader.fail(where + (phase,), f"capacitor {capacitor} appears twice")
            phases.append(parts)
        if any(setting.ratio == ratio for setting in settings):
            reader.fail(where + ("ratio",), f"stage {name} has two settings of ratio {ratio}")
        settings.append(Setting(ratio, *phases))
    return Stage(pump, name, owned, tuple(settings))


# ----------------------------------------------------------------------------
# Expansion into switch networks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Phase:
    capacitors: dict    # capacitor: (plus node, minus node)
    ports: dict         # port name: node, each a source from ground
    output: str         # node of the load, or "" where the load is off


@dataclass(frozen=True)
class Network:
    label: str
    charge: Phase
    discharge: Phase

    def phases(self):
        return ((CHARGE, self.charge), (DISCHARGE, self.discharge))


class Nodes:
    """Union-find over node names; a closed switch joins two nodes."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            # Keep the named terminals as representatives
            if second in (GROUND, OUTPUT) or second.startswith("port."):
                first, second = second, first
            self.parent[second] = first


def expand(topology, settings, label):
    """The switch network of one configuration of the block.

    settings maps a stage's full name to its Setting; stages not named are
    bypassed. Each pump's stages charge across its own port, and the chain
    stacks every stage from ground to the output in the discharge phase.
    """
    charge_nodes, charge_edges, ports = Nodes(), {}, {}
    for stage_name, setting in settings.items():
        pump = stage_name.split(".")[0]
        port = f"port.{pump}"
        ports[pump] = port
        groups = setting.charge
        boundaries = [port] + [f"{stage_name}.charge{j}" for j in range(1, len(groups))] + [GROUND]
        for j, group in enumerate(groups):
            if not group:
                charge_nodes.join(boundaries[j], boundaries[j + 1])
            for capacitor in group:
                charge_edges[capacitor] = (boundaries[j], boundaries[j + 1])
        if not groups:
            charge_nodes.find(port)

    discharge_nodes, discharge_edges = Nodes(), {}
    used = [name for name in topology.chain if name in settings]
    boundaries = [GROUND] + [f"stack{j}" for j in range(1, len(used))] + [OUTPUT]
    for j, stage_name in enumerate(used):
        lower, upper = boundaries[j], boundaries[j + 1]
        branches = settings[stage_name].discharge
        if not branches:
            discharge_nodes.join(lower, upper)
        for b, branch in enumerate(branches):
            nodes = [lower] + [f"{stage_name}.branch{b}.{k}" for k in range(1, len(branch))] + [upper]
            if not branch:
                discharge_nodes.join(lower, upper)
            for k, capacitor in enumerate(branch):
                discharge_edges[capacitor] = (nodes[k + 1], nodes[k])

    def phase(nodes, edges, ports, output):
        capacitors = {capacitor: (nodes.find(plus), nodes.find(minus)) for capacitor, (plus, minus) in edges.items()}
        return Phase(capacitors, {pump: nodes.find(node) for pump, node in ports.items()}, nodes.find(output) if output else "")

    network = Network(label, phase(charge_nodes, charge_edges, ports, ""),
                      phase(discharge_nodes, discharge_edges, {}, OUTPUT))
    refuse_loops(network)
    return network


def refuse_loops(network):
    """Refuse an element whose two terminals closed switches have joined."""
    for phase_name, phase in network.phases():
        for capacitor, (plus, minus) in phase.capacitors.items():
            if plus == minus:
                raise TopologyError(f"{network.label}: switch-only loop across capacitor {capacitor} "
                                    f"in the {phase_name} phase")
        seen = {}
        for pump, node in phase.ports.items():
            if node == GROUND:
                raise TopologyError(f"{network.label}: switch-only loop across the {pump} port in the {phase_name} phase")
            if node in seen:
                raise TopologyError(f"{network.label}: switch-only loop joins the {seen[node]} and {pump} ports "
                                    f"in the {phase_name} phase")
            seen[node] = pump
        if phase.output == GROUND:
            raise TopologyError(f"{network.label}: switch-only loop across the output in the {phase_name} phase")


def pump_network(topology, configuration):
    """The network of one pump's configuration, its stages alone from ground to the output."""
    settings = {f"{configuration.pump}.{stage}": setting for stage, setting in configuration.settings}
    return expand(topology, settings, configuration.label)


def block_network(topology, configurations):
    """The network of the whole block for one configuration of each pump."""
    settings = {}
    for configuration in configurations:
        settings |= {f"{configuration.pump}.{stage}": setting for stage, setting in configuration.settings}
    return expand(topology, settings, " + ".join(configuration.label for configuration in configurations))
