#!/usr/bin/env python3
"""Junction areas and perimeters of a multi-finger MOS device."""
import math
import sys

STRIP_UM = 0.34


def junctions(width_um, fingers):
    """Return as, ad, ps, pd (m2 and m) with outer strips on the source side."""
    finger = width_um / fingers
    drains = math.ceil(fingers / 2)
    sources = fingers + 1 - drains
    area = lambda strips: strips * finger * STRIP_UM * 1e-12
    perimeter = lambda strips: strips * 2 * (finger + STRIP_UM) * 1e-6
    return area(sources), area(drains), perimeter(sources), perimeter(drains)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: junctions.py WIDTH_UM FINGERS")
    width, fingers = float(argv[1]), int(argv[2])
    if width <= 0 or fingers < 1:
        sys.exit("junctions.py: width and fingers must be positive")
    source_area, drain_area, source_perimeter, drain_perimeter = junctions(width, fingers)
    print(f"as={source_area:.4g} ad={drain_area:.4g} ps={source_perimeter:.4g} pd={drain_perimeter:.4g}")


if __name__ == "__main__":
    main(sys.argv)
