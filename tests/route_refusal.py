# Run by klayout -zz -r: the generator with a router that refuses one net, as the real one does when it finds no
# way, on its first `times` attempts (on every attempt without it).
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from aalvane.layout import router  # noqa: E402

routed = router.route
refusals = int(globals().get("times") or 1000)


def refusing(grid, nets, first=None):
    global refusals
    for found in nets:
        if found.name == net and refusals > 0:
            refusals -= 1
            pin = (found.pins + found.bare)[0][0]
            raise router.RouteError(net, f"net {net}: can't join its pin at {grid.where(pin)} to the rest of the net")
    return routed(grid, nets, first)


router.route = refusing
from aalvane.layout import generate  # noqa: E402

sys.exit(generate.main(devices, out))
