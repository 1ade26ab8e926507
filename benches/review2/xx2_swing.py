import sys
from common import *

VARIANTS = {"w030": "wnl=0.30u wpl=0.30u", "w100": "wnl=1.0u wpl=1.0u"}


def deck(corner, variants=VARIANTS):
    vdd = CORNERS[corner][1]
    lines = [header(f"xx2_swing {corner}", corner)]
    lines.append(f"Va A 0 {pwl([int(v[0]) for v in SEQUENCE], vdd)}")
    lines.append(f"Vb B 0 {pwl([int(v[1]) for v in SEQUENCE], vdd)}")
    for name, params in variants.items():
        lines.append(f"Xc_{name} A B x_{name} xn_{name} VDD VSS xx2 {params}")
        lines.append(f"Cx_{name} x_{name} 0 10f")
        lines.append(f"Cxn_{name} xn_{name} 0 10f")
    lines.append(f".tran 10p {len(SEQUENCE) * PERIOD:.4e}")
    for name in variants:
        for k in range(1, len(SEQUENCE)):
            at = k * PERIOD + EDGE + 5e-9
            for node in ("x", "xn"):
                lines.append(f".meas tran {node}_{name}_{k} FIND v({node}_{name}) AT={at:.4e}")
    for name in variants:
        lines.append(f".meas tran restore_x_{name} TRIG v(B) VAL={vdd / 2} TD=19n FALL=1 "
                     f"TARG v(x_{name}) VAL={0.05 * vdd} TD=19n FALL=1")
        lines.append(f".meas tran restore_xn_{name} TRIG v(A) VAL={vdd / 2} TD=89n RISE=1 "
                     f"TARG v(xn_{name}) VAL={0.95 * vdd} TD=89n RISE=1")
    lines += [".control", "set num_threads=1", "run", ".endc", ".end"]
    return write_deck(lines, f"{OUT}/xx2_swing_{corner}.sp")


def expected(vector):
    a, b = int(vector[0]), int(vector[1])
    return {"x": a ^ b, "xn": 1 - (a ^ b)}


def report(results, variants=VARIANTS):
    for path, values in results.items():
        corner = "typ" if "typ" in path else "slow"
        vdd = CORNERS[corner][1]
        for name in variants:
            low, high = 0.0, 100.0
            worst = {}
            for k in range(1, len(SEQUENCE)):
                want = expected(SEQUENCE[k])
                for node in ("x", "xn"):
                    pct = 100 * values[f"{node}_{name}_{k}"] / vdd
                    if want[node]:
                        high = min(high, pct)
                    else:
                        low = max(low, pct)
            print(f"{corner:5s} {name:10s} low_max_pct={low:7.3f} high_min_pct={high:7.3f} "
                  f"restore_x={1e12 * values[f'restore_x_{name}']:.0f} ps restore_xn={1e12 * values[f'restore_xn_{name}']:.0f} ps")


if __name__ == "__main__":
    results = run_all([deck("typ"), deck("slow")])
    report(results)
