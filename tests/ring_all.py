# Run by klayout -zz -r: the ring check's main on many GDS files in one run, because klayout takes seconds to start.
import contextlib
import io
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from aalvane.checks import ring  # noqa: E402

results = {}
with open(spec) as handle:
    for name, settings in json.load(handle).items():
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            code = ring.main(settings["gds"], settings["net"], settings.get("supply", "VSS"))
        results[name] = {"code": code, "stdout": printed.getvalue()}
with open(out, "w") as handle:
    json.dump(results, handle)
