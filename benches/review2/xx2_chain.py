import sys
from common import *

KINDS = ("n", "p", "tg")
DEPTHS = (0, 1, 2, 3)
DRIVEN = ("B", "A", "AB")
SAMPLES = {"s": 5e-9, "e": 9.8e-9}


def instances(driven_set=DRIVEN):
    for driven in driven_set:
        yield driven, "n", 0
        for kind in KINDS:
            for depth in DEPTHS[1:]:
                yield driven, kind, depth


def name_of(driven, kind, depth):
    return f"{driven.lower()}_{'inv' if depth == 0 else kind + str(depth)}"


def chain(lines, tag, signal, kind, depth, vdd):
    head = f"h_{tag}_{signal}"
    levels = [int(v[0 if signal == "a" else 1]) for v in SEQUENCE]
    lines.append(f"V{head} {head} 0 {pwl(levels, vdd, invert=True)}")
    lines.append(f"XMp{head} c0_{tag}_{signal} {head} VDD VDD sg13_hv_pmos w=2.2u l=0.50u ng=1")
    lines.append(f"XMn{head} c0_{tag}_{signal} {head} VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1")
    for k in range(depth):
        left, right = f"c{k}_{tag}_{signal}", f"c{k + 1}_{tag}_{signal}"
        if kind in ("n", "tg"):
            lines.append(f"XMn{k}_{tag}_{signal} {left} VDD {right} VSS sg13_hv_nmos w=1.0u l=0.45u ng=1")
        if kind in ("p", "tg"):
            lines.append(f"XMp{k}_{tag}_{signal} {left} VSS {right} VDD sg13_hv_pmos w=2.2u l=0.50u ng=1")
    return f"c{depth}_{tag}_{signal}"


def deck(corner, params="wnl=0.30u wpl=0.30u", label="base", driven_set=DRIVEN, step="10p"):
    vdd = CORNERS[corner][1]
    lines = [header(f"xx2_chain {label} {corner}", corner)]
    lines.append(f"Va A 0 {pwl([int(v[0]) for v in SEQUENCE], vdd)}")
    lines.append(f"Vb B 0 {pwl([int(v[1]) for v in SEQUENCE], vdd)}")
    names = []
    for driven, kind, depth in instances(driven_set):
        tag = name_of(driven, kind, depth)
        names.append(tag)
        a = chain(lines, tag, "a", kind, depth, vdd) if "A" in driven else "A"
        b = chain(lines, tag, "b", kind, depth, vdd) if "B" in driven else "B"
        lines.append(f"Xc_{tag} {a} {b} x_{tag} xn_{tag} VDD VSS xx2 {params}")
        lines.append(f"Cx_{tag} x_{tag} 0 10f")
        lines.append(f"Cxn_{tag} xn_{tag} 0 10f")
        lines.append(f"* probes {tag} {a} {b}")
    lines.append(f".tran {step} {len(SEQUENCE) * PERIOD:.4e}")
    lines += [".control", "set num_threads=1", "run", "linearize", "set wr_singlescale", "set wr_vecnames"]
    probes = []
    for line in lines:
        if line.startswith("* probes"):
            _, _, tag, a, b = line.split()
            probes += [f"v({a})", f"v({b})", f"v(x_{tag})", f"v(xn_{tag})"]
    out = f"{OUT}/xx2_chain_{label}_{corner}.dat"
    lines.append(f"wrdata {out} " + " ".join(probes))
    lines += [".endc", ".end"]
    return write_deck(lines, f"{OUT}/xx2_chain_{label}_{corner}.sp")


FIGHTS = {("00", "01"): "b", ("00", "10"): "a", ("11", "10"): "b", ("11", "01"): "a"}


def sample(columns, data, vector, at):
    import numpy
    row = int(numpy.searchsorted(data[:, 0], at))
    return data[row, columns.index(vector)]


def levels(corner, label="base"):
    vdd = CORNERS[corner][1]
    columns, data = load(f"{OUT}/xx2_chain_{label}_{corner}.dat")
    table = {}
    with open(f"{OUT}/xx2_chain_{label}_{corner}.sp") as handle:
        probes = [line.split()[2:] for line in handle if line.startswith("* probes")]
    for tag, a, b in probes:
        rows = []
        for k in range(1, len(SEQUENCE)):
            row = {"from": SEQUENCE[k - 1], "to": SEQUENCE[k]}
            for key, offset in SAMPLES.items():
                at = k * PERIOD + EDGE + offset
                for short, node in (("a", a), ("b", b), ("x", f"x_{tag}"), ("xn", f"xn_{tag}")):
                    row[f"{short}_{key}"] = 100 * sample(columns, data, f"v({node})".lower(), at) / vdd
            rows.append(row)
        table[tag] = rows
    return table


def swing(rows, key="s"):
    low, high = -1e9, 1e9
    for row in rows:
        a, b = int(row["to"][0]), int(row["to"][1])
        x = a ^ b
        for node, want in (("x", x), ("xn", 1 - x)):
            value = row[f"{node}_{key}"]
            if want:
                high = min(high, value)
            else:
                low = max(low, value)
    return low, high


if __name__ == "__main__":
    label = sys.argv[1] if len(sys.argv) > 1 else "base"
    params = sys.argv[2] if len(sys.argv) > 2 and sys.argv[2] != "--report" else "wnl=0.30u wpl=0.30u"
    driven_set = DRIVEN if label == "base" else ("B",)
    step = "10p" if label == "base" else "100p"
    if "--report" not in sys.argv:
        run_all([deck(corner, params, label, driven_set, step) for corner in CORNERS])
    for corner in ("typ", "slow"):
        table = levels(corner, label)
        for tag, rows in table.items():
            low, high = swing(rows)
            low_e, high_e = swing(rows, "e")
            fights = " ".join(
                f"{r['from']}>{r['to']}:in{r[FIGHTS[(r['from'], r['to'])] + '_s']:.0f}/x{r['x_s']:.0f}/xn{r['xn_s']:.0f}"
                for r in rows if (r["from"], r["to"]) in FIGHTS)
            flag = "ok" if low <= 5 and high >= 95 else "FAIL"
            print(f"{corner:4s} {tag:8s} low {low:6.1f} high {high:6.1f} | 10ns low {low_e:6.1f} high {high_e:6.1f} {flag:4s} | {fights}")
