import struct

from klayout_run import klayout

SIGNATURE = b"\x89PNG\r\n\x1a\n"

TINY = """
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("integrator")
top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 30, 8))
top.shapes(layout.layer(30, 0)).insert(db.DBox(2, 2, 28, 4))
top.shapes(layout.layer(30, 2)).insert(db.DText("OUT", db.DTrans(db.DVector(3, 3))))
layout.write(out)
"""


def texts(data):
    found = {}
    position = len(SIGNATURE)
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        if kind == b"tEXt":
            key, value = data[position + 8:position + 8 + length].split(b"\0", 1)
            found[key.decode("latin-1")] = value.decode("latin-1")
        position += 12 + length
    return found


def test_picture_is_drawn_and_names_its_generator(tmp_path):
    script = tmp_path / "tiny.py"
    script.write_text(TINY)
    gds = tmp_path / "integrator.gds"
    run = klayout(tmp_path, str(script), "-rd", f"out={gds}")
    assert run.returncode == 0, run.stderr

    picture = tmp_path / "doc" / "integrator_tiny.png"
    run = klayout(tmp_path, "aalvane/layout/picture.py", "-rd", f"gds={gds}", "-rd", f"out={picture}")
    assert run.returncode == 0, run.stderr

    data = picture.read_bytes()
    assert data.startswith(SIGNATURE)
    assert texts(data)["Software"] == f"drawn by aalvane/layout/picture.py from {gds}"

    # 1600 px on the long side
    width, height = struct.unpack(">II", data[16:24])
    assert width == 1600 and 0 < height < width


def test_missing_gds_fails_without_a_picture(tmp_path):
    picture = tmp_path / "missing.png"
    run = klayout(tmp_path, "aalvane/layout/picture.py", "-rd", f"gds={tmp_path / 'missing.gds'}", "-rd", f"out={picture}")
    assert run.returncode != 0
    assert "does not exist" in run.stderr
    assert not picture.exists()
    assert not list(tmp_path.rglob("*.png*"))
