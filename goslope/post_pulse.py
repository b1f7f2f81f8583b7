# ============================================================================
# post_pulse.py     pulse bench figures from its raw file
# ============================================================================

import os
import sys

from goslope import pulse, raw


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vectors = raw.read(os.path.join(folder, "pulse.raw"))
    for name in ("time", "v(xch.outsh)", "v(out)", "v(vdd)"):
        if name not in vectors:
            raise SystemExit(f"pulse.raw has no vector {name}")
    time = vectors["time"]
    start = 1e-6 * float(os.environ.get("GOSLOPE_PULSE_US", "1"))
    peaking = pulse.peaking_time(time, vectors["v(xch.outsh)"], start)
    print(f"peaking_ns = {peaking * 1e9:.4f}")
    threshold = 0.5 * vectors["v(vdd)"][-1]
    try:
        width = pulse.single_width(time, vectors["v(out)"], threshold)
    except pulse.MeasureError as error:
        print(f"width not measured: {error}", file=sys.stderr)
        return 0
    print(f"width_ns = {width * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
