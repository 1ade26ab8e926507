"""Hand count of HA_1's switched capacitance against energy_fj of the ha1_swing bench at typ."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import xx2_energy_check as common  # noqa: E402

# nx, px and ng sit between series devices and follow the switch-level rule. X, XN and the NAND's output cn
# switch with the inputs and are counted by their functions.
HA_1 = common.Cell(
    name="ha_1_hv",
    deck=os.path.join(common.ROOT, "benches", "ha1_swing.sp"),
    bench=os.path.join(common.ROOT, "benches", "ha1_swing.toml"),
    schematic=os.path.join(common.ROOT, "cells", "ha_1_hv.spice"),
    cells=(os.path.join(common.ROOT, "cells", "inv_1_hv.spice"), os.path.join(common.ROOT, "cells", "ha_1_hv.spice")),
    inner=("nx", "px", "ng"),
    internal={"x": "a ^ b", "xn": "not (a ^ b)", "cn": "not (a & b)"},
)


def main(arguments=None):
    return common.main(arguments, HA_1)


if __name__ == "__main__":
    sys.exit(main())
