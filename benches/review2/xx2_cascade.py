import sys
import numpy
from common import *
from xx2_chain import sample

LOOPS = {"w030": "wnl=0.30u wpl=0.30u", "w100": "wnl=1.0u wpl=1.0u"}
CASES = [(out, a2) for out in ("x", "xn") for a2 in (0, 1)]


def deck(corner):
    vdd = CORNERS[corner][1]
    lines = [header(f"xx2_cascade {corner}", corner)]
    lines.append(f"Va A 0 {pwl([int(v[0]) for v in SEQUENCE], vdd)}")
    lines.append(f"Vb B 0 {pwl([int(v[1]) for v in SEQUENCE], vdd)}")
    lines.append("Vhi HI 0 {vdd}")
    probes = []
    for loop, params in LOOPS.items():
        for out, a2 in CASES:
            tag = f"{loop}_{out}_{a2}"
            lines.append(f"Xu_{tag} A B ux_{tag} uxn_{tag} VDD VSS xx2 {params}")
            driven = f"u{out}_{tag}"
            lines.append(f"Xd_{tag} {'HI' if a2 else '0'} {driven} dx_{tag} dxn_{tag} VDD VSS xx2 {params}")
            for node in (f"ux_{tag}", f"uxn_{tag}", f"dx_{tag}", f"dxn_{tag}"):
                lines.append(f"C{node} {node} 0 10f")
            probes += [f"v(ux_{tag})", f"v(uxn_{tag})", f"v(dx_{tag})", f"v(dxn_{tag})"]
    lines.append(f".tran 20p {len(SEQUENCE) * PERIOD:.4e}")
    lines += [".control", "set num_threads=1", "run", "linearize", "set wr_singlescale", "set wr_vecnames"]
    lines.append(f"wrdata {OUT}/xx2_cascade_{corner}.dat " + " ".join(probes))
    lines += [".endc", ".end"]
    return write_deck(lines, f"{OUT}/xx2_cascade_{corner}.sp")


if __name__ == "__main__":
    if "--report" not in sys.argv:
        run_all([deck(c) for c in CORNERS])
    for corner in CORNERS:
        vdd = CORNERS[corner][1]
        columns, data = load(f"{OUT}/xx2_cascade_{corner}.dat")
        for loop in LOOPS:
            for out, a2 in CASES:
                tag = f"{loop}_{out}_{a2}"
                low, high, worst = 0.0, 100.0, ""
                for k in range(1, len(SEQUENCE)):
                    at = k * PERIOD + EDGE + 5e-9
                    a, b = int(SEQUENCE[k][0]), int(SEQUENCE[k][1])
                    u = {"x": a ^ b, "xn": 1 - (a ^ b)}
                    b2 = u[out]
                    want = {"ux": u["x"], "uxn": u["xn"], "dx": a2 ^ b2, "dxn": 1 - (a2 ^ b2)}
                    for node, level in want.items():
                        pct = 100 * sample(columns, data, f"v({node}_{tag})", at) / vdd
                        if level and pct < high:
                            high, hw = pct, f"{node}@{SEQUENCE[k - 1]}>{SEQUENCE[k]}"
                        if not level and pct > low:
                            low, lw = pct, f"{node}@{SEQUENCE[k - 1]}>{SEQUENCE[k]}"
                print(f"{corner:4s} {tag:10s} low_max {low:6.2f} ({lw}) high_min {high:6.2f} ({hw})")
