# ----------------------------------------------------------------------------
# test_topology.py    Topology description, expansion and charge multipliers
# ----------------------------------------------------------------------------

from fractions import Fraction as F
from pathlib import Path

import pytest

from fumsizer import multipliers, topology
from fumsizer.topology import TopologyError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PROOF = ROOT / "topologies" / "solar_piezo.toml"


@pytest.fixture(scope="module")
def proof():
    return topology.read(PROOF)


def row(description, pump, ratio):
    for found in multipliers.table(description):
        if found.pump == pump and found.ratio == F(ratio):
            return found
    raise AssertionError(f"no configuration {pump} {ratio}")


# ----------------------------------------------------------------------------
# Ratio sets of the proof block
# ----------------------------------------------------------------------------

def test_ratio_sets(proof):
    assert proof.pump("solar").ratios == [F(k, 3) for k in range(1, 12)]
    assert proof.pump("piezo").ratios == [F(k, 3) for k in range(1, 6)]


# ----------------------------------------------------------------------------
# The examples of the harvester paper, Section II.A
# ----------------------------------------------------------------------------

def test_four_thirds_example(proof):
    found = row(proof, "piezo", "4/3")
    assert sorted(found.multipliers, reverse=True) == [F(1), F(1, 3), F(1, 3), F(1, 3)]
    assert found.sum_of_squares == F(4, 3) and found.equals_ratio


def test_one_third_example(proof):
    found = row(proof, "solar", "1/3")
    assert found.multipliers == (F(1, 3), F(1, 3), F(1, 3))
    assert found.sum_of_squares == F(1, 3) and found.equals_ratio


def test_two_thirds_stage(proof):
    # C1 parallel C2 in series with C3 while charging, C1 and C2 in series
    # in parallel with C3 while discharging
    found = row(proof, "solar", "2/3")
    assert dict(zip(found.capacitors, found.multipliers)) == {"s4": F(1, 3), "s5": F(1, 3), "s6": F(2, 3)}
    assert found.sum_of_squares == F(2, 3)


def test_every_configuration_holds_eq_4(proof):
    for found in multipliers.table(proof):
        assert found.sum_of_squares == found.ratio, found.label


def test_block_network_matches_pumps(proof):
    solar = proof.pump("solar").configurations()[7]
    piezo = proof.pump("piezo").configurations()[3]
    assert (solar.ratio, piezo.ratio) == (F(8, 3), F(4, 3))
    solution = multipliers.solve(topology.block_network(proof, [solar, piezo]))
    assert solution.ratios == {"solar": F(8, 3), "piezo": F(4, 3)}
    for single in (solar, piezo):
        alone = multipliers.solve(topology.pump_network(proof, single))
        for capacitor, value in alone.multipliers.items():
            assert solution.multipliers[capacitor] == value


def test_expansion_of_eight_thirds(proof):
    solar = proof.pump("solar").configurations()[7]
    network = topology.pump_network(proof, solar)
    # Integer capacitors across the port while charging, in series while discharging
    assert network.charge.capacitors["s1"] == ("port.solar", "gnd")
    assert network.charge.capacitors["s2"] == ("port.solar", "gnd")
    assert network.discharge.capacitors["s1"][1] == "gnd"
    assert network.discharge.capacitors["s2"][0] == network.discharge.capacitors["s6"][1]
    assert network.discharge.capacitors["s6"][0] == "out"
    assert "s3" not in network.charge.capacitors and "s3" not in network.discharge.capacitors


# ----------------------------------------------------------------------------
# Other denominators
# ----------------------------------------------------------------------------

def test_quarters_and_fifths():
    description = topology.read(CASES / "topology_quarters.toml")
    expected = {
        F(1, 4): [F(1, 4)] * 4,
        F(2, 5): [F(2, 5), F(1, 5), F(1, 5), F(2, 5)],
        F(1, 2): [F(1, 2)] * 2,
        F(3, 4): [F(1, 4), F(1, 4), F(1, 4), F(3, 4)],
    }
    rows = [found for found in multipliers.table(description) if found.pump == "fine"]
    assert {found.ratio: list(found.multipliers) for found in rows} == expected
    assert all(found.equals_ratio for found in rows)
    doubler = [found for found in multipliers.table(description) if found.pump == "coarse"]
    assert [(found.ratio, found.multipliers) for found in doubler] == [(F(2), (F(1), F(1)))]


# ----------------------------------------------------------------------------
# Sum-of-squares judge, either side of its tolerance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share, expected", [
    (F(1), True), (F(-1), True), (F(1001, 1000), False), (F(-1001, 1000), False)])
def test_sum_of_squares_tolerance(share, expected):
    ratio, tolerance = F(4, 3), F(1, 10**6)
    offset = share * tolerance * ratio
    assert multipliers.sum_matches_ratio(ratio + offset, ratio, tolerance) is expected


# ----------------------------------------------------------------------------
# Refused descriptions and configurations
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("topology_missing_key.toml", ":15: load: missing key resistance"),
    ("topology_unknown_stage.toml", "chain: unknown stage solar.halves"),
    ("topology_garbled.toml", "garbled TOML"),
    ("topology_wrong_kit.toml", "unknown kit 'nokit'"),
    ("topology_float_ratio.toml", "setting[2].ratio: 0.667 is not an exact ratio"),
    ("topology_negative_source.toml", "pump[0].resistance: -22000.0 is not a positive number"),
    ("topology_unknown_capacitor.toml", "capacitor s4 is not one of stage integer's"),
    ("topology_unknown_key.toml", "pump[0].open_circut: unknown key"),
    ("no_such_topology.toml", "can't be read"),
])
def test_bad_description_fails(case, words):
    with pytest.raises(TopologyError) as caught:
        topology.read(CASES / case)
    assert str(CASES / case) in str(caught.value)
    assert words in str(caught.value)


@pytest.mark.parametrize("case, words", [
    ("topology_port_loop.toml", "solar 1/3 (integer 0, thirds 1/3): switch-only loop across the solar port in the charge phase"),
    ("topology_no_path.toml", "solar 1 (integer 1, thirds 0): no charge path to the output"),
    ("topology_ratio_mismatch.toml", "settings add up to 1/2, but charge conservation gives 2/3"),
])
def test_refused_configuration(case, words):
    description = topology.read(CASES / case)
    with pytest.raises(TopologyError) as caught:
        multipliers.table(description)
    assert str(CASES / case) in str(caught.value)
    assert words in str(caught.value)
