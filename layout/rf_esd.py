import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, layout, place, port, via_stack, write  # noqa: E402


def draw_esd(name):
    """The kit's 2 kV pair at an RF pin. Each esd PCell has PAD on Metal2 at its left side, the comb of
    its other junction on Metal2 at its right and its guard ring on Metal1: diodevss_2kv is mirrored on
    the left (comb gnd, ring vcc) and diodevdd_2kv stands on the right (comb vcc, ring gnd), so the PAD
    combs face each other across the gap."""
    cell = layout.create_cell(name)
    gap = 1.0
    place(cell, "esd", 0, 0, rotation=180, mirror=True, model="diodevss_2kv")
    place(cell, "esd", gap, 0, model="diodevdd_2kv")

    # pin: the two PAD pins in one Metal2 strap, 4 um wide and as long as the pins, stacked to a
    # TopMetal1 strap for the RF route
    box(cell, "Metal2", -1.52, 7.76, gap + 1.48, 29.3)
    box(cell, "TopMetal1", -1.52, 7.76, gap + 1.48, 29.3)
    for k in range(6):
        via_stack(cell, "Metal2", "TopMetal1", gap / 2, 10.0 + 3.4 * k, 4, 3)
    port(cell, "TopMetal1", "pin", gap / 2, 18.5)

    # vcc above and gnd below on Metal2 bars: each joins one comb and the other device's ring
    right = gap + 10.94
    box(cell, "Metal2", -10.98, 36.0, right, 39.0)
    box(cell, "Metal2", gap + 7.34, 33.0, right, 36.0)
    via_stack(cell, "Metal1", "Metal2", -4.86, 36.375, 20, 2)
    port(cell, "Metal2", "vcc", right - 2.0, 37.5)
    box(cell, "Metal2", -10.98, -2.0, right, 1.1)
    box(cell, "Metal2", -10.98, 1.0, -7.38, 4.0)
    via_stack(cell, "Metal1", "Metal2", gap + 4.86, 0.675, 20, 2)
    port(cell, "Metal2", "gnd", -9.0, -0.5)
    return cell


if __name__ == "__main__":
    write(draw_esd("rf_esd"))
