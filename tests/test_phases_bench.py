# ----------------------------------------------------------------------------
# test_phases_bench.py    Energy arithmetic of the phases bench
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "phases.sp"

# A 1 MOhm resistor across the supply in place of phase_gen draws
# VDD^2 / R = 3.24 uW at 1.8 V, 3240 fJ in each 1 us period. With the four
# 20 fF loads left uncharged, the switched capacitance beyond the loads reads
# 3240 fJ / 1.8^2 - 80 fF = 920 fF.
KNOWN_ENERGY_FJ = 3240.0
KNOWN_SWITCHED_FF = 920.0


def known_load_deck():
    text = BENCH.read_text()
    dut = re.compile(r"(?m)^Xdut .*$")
    assert len(dut.findall(text)) == 1, "the bench must hold one phase_gen instance"
    stand_in = "\n".join(["Rdut VDD VSS 1meg"] + [f"Rtie_{net} {net} VSS 1meg" for net in ("PH1", "PH1B", "PH2", "PH2B")])
    return ".param vdd = 1.8\n" + dut.sub(stand_in, text, count=1)


def test_energy_of_a_known_load(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "known.sp"
    deck.write_text("* Phases bench with a known resistive load\n" + known_load_deck())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"(?m)^(e_cycle_fj|c_switched_ff)\s*=\s*(\S+)", done.stdout))
    assert set(values) == {"e_cycle_fj", "c_switched_ff"}, done.stdout
    assert float(values["e_cycle_fj"]) == pytest.approx(KNOWN_ENERGY_FJ, rel=0.01)
    assert float(values["c_switched_ff"]) == pytest.approx(KNOWN_SWITCHED_FF, rel=0.01)
