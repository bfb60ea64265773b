"""Runs a script under klayout -zz -r from the project's root, as make does."""

import json
import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def klayout(tmp_path, *arguments):
    # a missing klayout fails the test rather than skipping it
    assert shutil.which("klayout"), "klayout is not on PATH"
    environment = dict(os.environ, TMPDIR=str(tmp_path), PDK="ihp-sg13g2")
    environment["KLAYOUT_PATH"] = os.path.join(environment.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    return subprocess.run(["klayout", "-zz", "-r", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def draw_all(folder, script, layouts):
    """Every layout of {name: description} written as folder/NAME.gds by one run of a fixture script."""
    (folder / "spec.json").write_text(json.dumps({str(folder / f"{name}.gds"): body for name, body in layouts.items()}))
    written = klayout(folder, script, "-rd", f"spec={folder / 'spec.json'}")
    assert written.returncode == 0, written.stderr
    return folder
