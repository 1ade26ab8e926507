import sys
import numpy
from common import *

LOOPS = {"w030": "wnl=0.30u wpl=0.30u", "w100": "wnl=1.0u wpl=1.0u", "w220": "wnl=2.2u wpl=2.2u"}


def deck(corner, direction):
    vdd = CORNERS[corner][1]
    lines = [header(f"xx2_dc {direction} {corner}", corner)]
    lines.append(f"Va A 0 {0 if direction == 'rise' else vdd}")
    lines.append("Vb B 0 0")
    for name, params in LOOPS.items():
        lines.append(f"Vi_{name} B b_{name} 0")
        lines.append(f"Xc_{name} A b_{name} x_{name} xn_{name} VDD VSS xx2 {params}")
    sweep = f"0 {vdd} 0.005" if direction == "rise" else f"{vdd} 0 -0.005"
    lines.append(f".dc Vb {sweep}")
    lines += [".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames"]
    probes = " ".join(f"v(x_{n}) v(xn_{n}) i(Vi_{n})" for n in LOOPS)
    lines.append(f"wrdata {OUT}/xx2_dc_{direction}_{corner}.dat {probes}")
    lines += [".endc", ".end"]
    return write_deck(lines, f"{OUT}/xx2_dc_{direction}_{corner}.sp")


def crossing(b, y, level):
    for k in range(1, len(b)):
        if (y[k - 1] - level) * (y[k] - level) <= 0:
            return b[k]
    return float("nan")


if __name__ == "__main__":
    decks = [deck(c, d) for c in CORNERS for d in ("rise", "fall")]
    if "--report" not in sys.argv:
        run_all(decks)
    for corner in CORNERS:
        vdd = CORNERS[corner][1]
        for direction in ("rise", "fall"):
            columns, data = load(f"{OUT}/xx2_dc_{direction}_{corner}.dat")
            b = data[:, 0]
            for name in LOOPS:
                x = data[:, columns.index(f"v(x_{name})")]
                xn = data[:, columns.index(f"v(xn_{name})")]
                current = data[:, columns.index(f"i(vi_{name})")]
                watched = xn if direction == "rise" else x
                trip = crossing(b, watched, vdd / 2)
                peak = current.max() if direction == "rise" else current.min()
                at = b[current.argmax()] if direction == "rise" else b[current.argmin()]
                print(f"{corner:4s} {direction:4s} {name}: trip B={trip:.3f} V ({100 * trip / vdd:.0f} %), "
                      f"peak I(B)={1e6 * peak:.1f} uA at B={at:.2f} V")
