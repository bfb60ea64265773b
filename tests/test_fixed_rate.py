"""The growth of the charge per event with the current, against a fixed-rate transient of the extracted block."""

import os
import subprocess
import sys

import pytest

from aalvane import laws, sizing, spice
from aalvane.request import read_request

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VARIANT = "beam_loss"


def test_growth_from_100_na_to_1_ua_against_the_extracted_block(tmp_path):
    """The model and the transient both take the charge per event from 100 nA to 1 µA up,
    by 0.45 % and 0.49 % (study/fixed_rate.py on the build of commit 071fd31), so a swapped sense
    of the ramp error fails on the sign.
    Two ngspice runs at tt: about 28 s of CPU in all with the extraction and two sizings."""
    gds = os.path.join(ROOT, "build", VARIANT, "gds", "integrator.gds")
    if not os.path.exists(gds):
        pytest.fail(f"build/{VARIANT}/gds/integrator.gds is missing: run make first")

    done = subprocess.run([sys.executable, os.path.join(ROOT, "study", "fixed_rate.py"), VARIANT, "--runs", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = spice.parse_values("fixed_rate", done.stdout)
    simulated = values["q_1ua_fc"] / values["q_100na_fc"] - 1

    sized = sizing.size(read_request(os.path.join(ROOT, "requests", f"{VARIANT}.yaml")))
    circuit = dict(Cref=sized.value("cref"), Vref=sizing.VREFH - sizing.VREFL, Vos=0.0,
                   CL=sizing.CL, Cf=sized.value("cf"), gm1=sized.value("gm_pair"))
    model = laws.event_charge(1e-6, **circuit) / laws.event_charge(100e-9, **circuit) - 1

    assert simulated != 0 and (model > 0) == (simulated > 0)
    assert abs(model - simulated) <= 0.5 * abs(simulated)
