# ==============================================================================
# line_return.py  quarter-wave line resistance, model against plane spread
# ==============================================================================
# Run from the project root with the venv:
# .venv/bin/python study/line_return.py prints the line model's resistance at
# 78 GHz split into strip and Metal1 return, beside a second calculation.

import json
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from duris import buses, lines  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY_HZ = 78e9

# The second calculation takes the strip's surface resistance over its width
# and the plane's over the spread of its return current, which is the charge
# that a uniform strip at height h images into the plane:
#   J(x) = (atan((x + w/2) / h) - atan((x - w/2) / h)) / (pi w)
# and R_plane = Rs_plane * integral of J^2.
SPAN_UM = 4000.0
POINTS = 400001


def main():
    sizing = json.loads((ROOT / "build" / "size" / "spdt.json").read_text())
    line = sizing["line"]
    stack = buses.read_itf(buses.itf_path())
    strip = lines.strip(stack, "TopMetal2", line["width_um"], plane="Metal1")
    frequency = numpy.array([FREQUENCY_HZ])
    resistance = strip.rlgc(frequency)[0][0]
    z0, _ = strip.quasi_static()
    width, height = strip.width_um * 1e-6, strip.height_um * 1e-6

    strip_rs = lines.surface_ohm(strip.metal, frequency)[0]
    plane_rs = lines.surface_ohm(strip.plane, frequency)[0]
    crowding = math.exp(-1.2 * (z0 / lines.ETA0_OHM) ** 0.7)
    model_strip = strip_rs * crowding / width
    model_plane = plane_rs * crowding / width

    x = numpy.linspace(-SPAN_UM, SPAN_UM, POINTS) * 1e-6
    current = (numpy.arctan((x + width / 2) / height)
               - numpy.arctan((x - width / 2) / height)) / (math.pi * width)
    spread = 1 / numpy.trapezoid(current ** 2, x)
    second_plane = plane_rs / spread

    length = line["length_um"] * 1e-6

    def decibels(per_metre):
        return 20 / math.log(10) * per_metre / (2 * z0) * length

    rows = (("line model", model_strip, model_plane),
            ("second, strip as the model", model_strip, second_plane),
            ("second, strip without crowding", strip_rs / width, second_plane))
    print(f"{line['width_um']:.2f} um TopMetal2 over Metal1, {strip.height_um:.2f} um apart, "
          f"{line['length_um']:.1f} um long, {FREQUENCY_HZ / 1e9:g} GHz")
    print(f"surface resistance: strip {strip_rs * 1e3:.1f}, plane {plane_rs * 1e3:.1f} mOhm/sq; "
          f"return current spread over {spread * 1e6:.1f} um")
    print(f"{'calculation':<34}{'strip':>10}{'plane':>10}{'total':>10}  Ohm/mm  {'dB a line':>10}")
    for name, strip_part, plane_part in rows:
        total = strip_part + plane_part
        print(f"{name:<34}{strip_part * 1e-3:>10.2f}{plane_part * 1e-3:>10.2f}{total * 1e-3:>10.2f}"
              f"          {decibels(total):>10.3f}")
    if abs(resistance - model_strip - model_plane) > 1e-9 * resistance:
        print("line_return: the model's split does not add up to its resistance")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
