"""Hand count of FA18's switched capacitance against energy_fj of the fa18_swing bench at typ."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import xx2_energy_check as common  # noqa: E402

# nx and px are module 1's, as in XX2, and follow the same switch-level rule.
FA18 = common.Cell(
    name="fa18_hv",
    deck=os.path.join(common.ROOT, "benches", "fa18_swing.sp"),
    bench=os.path.join(common.ROOT, "benches", "fa18_swing.toml"),
    schematic=os.path.join(common.ROOT, "cells", "fa18_hv.spice"),
    cells=(os.path.join(common.ROOT, "cells", "inv_1_hv.spice"), os.path.join(common.ROOT, "cells", "fa18_hv.spice")),
    inner=("nx", "px"),
    internal={"h": "a ^ b", "hn": "not (a ^ b)"},
)


def main(arguments=None):
    return common.main(arguments, FA18)


if __name__ == "__main__":
    sys.exit(main())
