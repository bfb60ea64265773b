import json
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "layout")


def klayout(tmp_path, *arguments):
    # a missing klayout fails here rather than skipping the layout tests
    assert shutil.which("klayout"), "klayout is not on PATH"
    environment = dict(os.environ, TMPDIR=str(tmp_path), PDK="ihp-sg13g2")
    environment["KLAYOUT_PATH"] = os.path.join(environment.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    return subprocess.run(["klayout", "-zz", "-r", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def generate(tmp_path, case):
    return klayout(tmp_path, "aalvane/layout/generate.py", "-rd", f"devices={os.path.join(CASES, case)}",
                   "-rd", f"out={tmp_path / 'gds'}")


def test_pair_is_drawn_with_names_and_pins(tmp_path):
    run = generate(tmp_path, "pair.yaml")
    assert run.returncode == 0, run.stderr
    assert "pair:" in run.stdout

    probe = klayout(tmp_path, "tests/layout_probe.py", "-rd", f"gds={tmp_path / 'gds' / 'pair.gds'}",
                    "-rd", f"out={tmp_path / 'probe.json'}")
    assert probe.returncode == 0, probe.stderr
    found = json.loads((tmp_path / "probe.json").read_text())
    assert found["top"] == "pair"

    # MK has a multiplier of 2
    assert found["devices"] == ["MA", "MB", "MK", "MK", "ML"]

    # ports on Metal3 pin, the inner net X on Metal3 text
    labels = {text: (layer, datatype) for text, layer, datatype in found["labels"]}
    for port in ("INP", "INN", "OUT", "VDD", "VSS"):
        assert labels[port] == (30, 2)
    assert labels["X"] == (30, 25)


@pytest.mark.parametrize("case, words", [
    ("with_cap.yaml", ["CK", "kind", "cap_cmim"]),
    ("off_grid.yaml", ["MA", "l"]),
])
def test_undrawable_list_is_refused_and_writes_nothing(tmp_path, case, words):
    run = generate(tmp_path, case)
    assert run.returncode == 1
    for word in words:
        assert word in run.stderr
    assert not (tmp_path / "gds").exists() or not list((tmp_path / "gds").iterdir())
