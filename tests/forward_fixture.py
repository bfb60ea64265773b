"""Small clamp tables for the tests, under the committed table's header."""

from aalvane import junction


def write_forward(path, devices):
    """A forward table from {device: {size: {corner: value}}}, rows in the given order."""
    with open(junction.FORWARD_TABLE) as handle:
        lines = handle.read().splitlines()[:3]
    for device, sizes in devices.items():
        for size, corners in sizes.items():
            for corner, value in corners.items():
                process, temp = junction.CORNERS[corner]
                lines.append(f"{device},{corner},{process},{temp:g},{size:g},{value:g}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)
