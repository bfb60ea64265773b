"""The leak bench: its worst picks, its failure on a missing node, one point against the
junction study, and the tie fault's patch on a copy of the sizing."""

import json
import os
import shutil
import subprocess
import sys

import pytest

from aalvane import netlist, spice
from aalvane.sizing import fill

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "leak")
BENCH = os.path.join(ROOT, "benches", "leak.sp")
FIELDS = {"vcm": "1.2", "vrefl": "0.5", "vrefh": "1.5", "ibias": "1e-05"}


def run_bench(tmp_path, cells, corner="tt"):
    """The filled bench with the kit's models, as signoff runs it, on the given cell files."""
    models = spice.kit_models()
    with open(BENCH) as handle:
        title, body = fill(handle.read(), FIELDS, "benches/leak.sp").split("\n", 1)
    header = [f".lib {models}/models/cornerMOShv.lib mos_{corner}",
              f".lib {models}/models/cornerCAP.lib cap_typ",
              ".temp 27", ".param vdd=3.3"]
    header += [f".include {path}" for path in cells]
    (tmp_path / "leak.sp").write_text("\n".join([title] + header + [body]))
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {models}/osdi/psp103.osdi\n")
    done = subprocess.run(["ngspice", "-b", "leak.sp"], cwd=tmp_path, env=dict(os.environ, HOME=str(tmp_path)),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    values = spice.parse_values("leak", done.stdout)
    if done.returncode != 0:
        raise spice.SpiceError(f"leak: ngspice exited with {done.returncode}")
    return values


# the worst picks, on stand-ins with set currents and middle nodes

def test_worst_at_the_last_step_and_on_the_dump_switch(tmp_path):
    # 1 fA per volt of OUT: 2.8 fA at 2.8 V. The dump middle node sits 0.2 of OUT - IN from IN,
    # and OUT - IN is at most 2.8 - 1.2 = 1.6 V: 320 mV.
    values = run_bench(tmp_path, [os.path.join(CASES, "rising.spice")])
    assert values["sum_leak_fa"] == pytest.approx(2.8, rel=1e-6)
    assert values["clamp_vds_mv"] == pytest.approx(320, rel=1e-6)


def test_worst_at_the_first_step_and_on_the_reset_switch(tmp_path):
    # 1 fA per volt of OUT below 3.3 V: 2.8 fA at 0.5 V. The reset middle node sits
    # 0.2 of (3.3 - OUT) from IN: 560 mV at 0.5 V.
    values = run_bench(tmp_path, [os.path.join(CASES, "falling.spice")])
    assert values["sum_leak_fa"] == pytest.approx(2.8, rel=1e-6)
    assert values["clamp_vds_mv"] == pytest.approx(560, rel=1e-6)


def test_missing_middle_node_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, [os.path.join(CASES, "no_middle.spice")])


# one point against a second simulation

def test_one_point_against_the_junction_study(tmp_path):
    """At tt and 27 C, every T-switch off with its tie closed, the current into IN is the
    junction current of the two diffusions on IN (the inner series devices of the reset and
    dump switches), each simulated alone by study/junction_leak.sh."""
    source = os.path.join(ROOT, "tests", "cases", "layout", "integrator.yaml")
    data = netlist.write(source, str(tmp_path / "netlist"))
    inner = next(d for d in data["cells"]["tswitch"]["devices"] if d["name"] == "MSB")
    assert inner["terminals"]["s"] == "B" and inner["fingers"] == 1

    cells = [str(tmp_path / "netlist" / f"{name}.spice") for name in ("ota", "tswitch", "integrator")]
    (tmp_path / "bench").mkdir()
    bench = run_bench(tmp_path / "bench", cells)["sum_leak_fa"]

    done = subprocess.run(["bash", os.path.join(ROOT, "study", "junction_leak.sh"), f"{inner['w']:g}", f"{inner['l']:g}"],
                          capture_output=True, text=True, env=dict(os.environ, HOME=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    single = {line.split()[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
    assert set(single) == {"tt", "ss", "ff", "sf", "fs"}

    # 4 um diffusions: about 1.9 fA each, so a factor of 2 either way is far outside 10 %
    assert single["tt"] == pytest.approx(1.9, rel=0.3)
    assert bench == pytest.approx(2 * single["tt"], rel=0.1)


# the tie fault's patch, applied to a copy

def test_tie_patch_removes_only_the_reset_tie(tmp_path):
    for folder in ("aalvane", "tables", "benches", "requests"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = os.path.join(ROOT, "tests", "faults", "tswitch_tie_removed.patch")
    with open(patch) as handle:
        assert handle.readline().startswith("Deliberate test bug")
    done = subprocess.run(["git", "apply", patch], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    done = subprocess.run([sys.executable, "-m", "aalvane.sizing", "requests/beam_loss.yaml", "out"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    with open(tmp_path / "out" / "devices.json") as handle:
        cells = json.load(handle)["cells"]

    integrator = cells["integrator"]
    assert [i["name"] for i in integrator["instances"]] == ["ota", "dump", "cal"]
    reset = {d["name"]: d["terminals"] for d in integrator["devices"] if d["name"].startswith("Xreset_")}
    assert sorted(reset) == ["Xreset_MNI", "Xreset_MPI", "Xreset_MSA", "Xreset_MSB"]
    assert reset["Xreset_MSB"] == {"d": "Xreset_MID", "g": "RST", "s": "IN", "b": "VSS"}
    assert reset["Xreset_MSA"] == {"d": "OUT", "g": "RST", "s": "Xreset_MID", "b": "VSS"}
    # the shared cell keeps its tie for the dump and calibration switches
    assert "MT" in [d["name"] for d in cells["tswitch"]["devices"]]
