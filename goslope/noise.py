# ============================================================================
# noise.py          ENC split by source from the noise bench
# ============================================================================

import argparse
import math
import os
import re
import sys

from goslope import raw

DEVICE = re.compile(r"^v\(onoise_total\.m\.(.+?)\.msky130_fd_pr__[np]fet_01v8(?:\.(\w+))?\)$")
RESISTOR = re.compile(r"^v\(onoise_total_r\.(.+?)(?:\.rbody|\.rhead)?\)$")
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
TOTAL = "v(onoise_total)"
SCALE = "volt_per_electron"

CSA = "xch.xclosed.xcsa."
CORE = "xch.xclosed.xcore."

# Each share is the quadrature sum of the devices that its test picks out,
# taken in this order, so a device counts once.
SHARES = (
    ("source", "50 ohm source", lambda name, part, r_w: name == "xtube.rseries"),
    ("input_thermal", "input device, thermal", lambda name, part, r_w: name == CSA + "xm1" and part == "id"),
    ("input_flicker", "input device, flicker", lambda name, part, r_w: name == CSA + "xm1" and part == "1overf"),
    ("input_other", "input device, gate and body resistance", lambda name, part, r_w: name == CSA + "xm1"),
    ("rf", "Rf", lambda name, part, r_w: name == CSA + "xrf"),
    ("fold", "fold source and its degeneration",
     lambda name, part, r_w: name in (CSA + "xmf", CSA + "xrs1", CSA + "xrs2")),
    ("csa_other", "rest of the csa", lambda name, part, r_w: name.startswith(CSA)),
    ("shaper", "shaper", lambda name, part, r_w: name.startswith("xch.xclosed.xshaper.")),
    ("r_w", "R_W", lambda name, part, r_w: name == r_w or name.startswith(r_w + ".")),
    ("core_other", "rest of the Wilkinson core", lambda name, part, r_w: name.startswith(CORE)),
    ("bias", "bias", lambda name, part, r_w: name.startswith("xch.xclosed.xbias.")),
    ("blocks_other", "other blocks", lambda name, part, r_w: name.startswith("xch.")),
    ("bench", "bench sources", lambda name, part, r_w: True),
)


class NoiseError(ValueError):
    pass


def find_r_w(netlist):
    """Instance path of R_W, the core's resistor between its SH and X pins."""
    inside = False
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            match = SUBCIRCUIT.match(line)
            if match:
                inside = match.group(1).lower() == "wilkinson"
                continue
            if inside and fields[0].lower() == ".ends":
                inside = False
            elif inside and fields[0][0] in "xX" and len(fields) > 4 and "res_high_po" in line \
                    and {fields[1].upper(), fields[2].upper()} == {"SH", "X"}:
                return CORE + fields[0].lower()
    raise NoiseError(f"{netlist}: no resistor between SH and X in the wilkinson subcircuit")


def contributions(vectors):
    """Squared output noise of each device or resistor, split by part for transistors."""
    squares = {}
    for vector, values in vectors.items():
        match = DEVICE.match(vector)
        if match:
            name, part = match.group(1), match.group(2)
            if part is None:
                continue
        else:
            match = RESISTOR.match(vector)
            if not match or vector.endswith(("_1overf)", "_thermal)")):
                continue
            name, part = match.group(1), None
        squares[(name, part)] = squares.get((name, part), 0.0) + float(values[0]) ** 2
    return squares


def split(vectors, r_w):
    """ENC of each share in electrons, with the total; the shares must add up to it."""
    for needed in (TOTAL, SCALE):
        if needed not in vectors:
            raise NoiseError(f"no vector {needed}")
    scale = float(vectors[SCALE][0])
    total = float(vectors[TOTAL][0])
    if not scale > 0 or not total > 0:
        raise NoiseError("the gain or the total noise is not positive")

    left = contributions(vectors)
    shares = {}
    for key, _, test in SHARES:
        picked = [item for item in left if test(item[0], item[1], r_w)]
        shares[key] = math.sqrt(sum(left.pop(item) for item in picked)) / scale
    added = math.sqrt(sum(share ** 2 for share in shares.values())) * scale
    if abs(added - total) > 0.01 * total:
        raise NoiseError(f"the shares add up to {added:.4g} V against {total:.4g} V in all")
    shares["total"] = total / scale
    return shares


def main(argv=None):
    parser = argparse.ArgumentParser(description="ENC split by source from the noise bench")
    parser.add_argument("folder", help="run folder holding noise_split.raw and cells.spice")
    options = parser.parse_args(argv)
    try:
        vectors = raw.read(os.path.join(options.folder, "noise_split.raw"))
        shares = split(vectors, find_r_w(os.path.join(options.folder, "cells.spice")))
    except (NoiseError, raw.RawError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    labels = {key: label for key, label, _ in SHARES}
    labels["total"] = "total"
    for key, value in shares.items():
        print(f"enc_{key}_e = {value:.0f}    {labels[key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
