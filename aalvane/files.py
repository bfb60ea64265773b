"""Files written whole: to a temporary file beside the target, moved into place when complete."""

import os
import tempfile


def read_text(path, error):
    """The whole of a UTF-8 text file, or the given error class naming the file and what went wrong."""
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            return handle.read()
    except OSError as failure:
        raise error(f"{path}: can't be read ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: garbled, not UTF-8 text") from None


def write_text(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as out:
            out.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
