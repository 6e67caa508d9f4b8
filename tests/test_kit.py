"""Known-answer runs of the kit: a switch on 1 pF integrates to kT/C, and an rppd resistor makes
its thermal noise. A noise figure is only trusted while both hold."""
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def figures(deck):
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    run = subprocess.run(["ngspice", "-b", deck], cwd=CASES, env=env, capture_output=True, text=True,
                         timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", run.stdout, re.M))
    return {name: float(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def kit():
    return figures("kit_noise.sp")


def test_switch_on_one_picofarad_gives_kt_over_c(kit):
    expected = math.sqrt(1.380649e-23 * 300.15 / 1e-12) * 1e6
    assert kit["ktc_uv"] == pytest.approx(expected, rel=0.05)


def test_rppd_makes_its_thermal_noise(kit):
    assert kit["rppd_nv"] > 0
    assert kit["rppd_nv"] == pytest.approx(kit["rppd_expected_nv"], rel=0.1)
