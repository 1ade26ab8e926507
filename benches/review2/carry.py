import sys
import numpy
from common import *

LENGTHS = (1, 2, 4, 8, 16)
SLEWS = (25e-12, 50e-12, 100e-12, 200e-12, 400e-12, 800e-12, 1600e-12)
RISE_AT, FALL_AT, STOP = 1e-9, 21e-9, 40e-9


def carry_header(title, corner):
    return header(title, corner).replace(".include", f".include {HERE}/carry.spice\n.include", 1) + \
        "Vh H 0 {vdd}\nVhn HN 0 0\nVa A 0 0\n"


def ramp(name, node, slew_2080, vdd):
    full = slew_2080 / 0.6
    return (f"V{name} {node} 0 PWL(0 0 {RISE_AT:.4e} 0 {RISE_AT + full:.4e} {vdd} "
            f"{FALL_AT:.4e} {vdd} {FALL_AT + full:.4e} 0)")


def finish(lines, path, probes):
    lines.append(f".tran 1p {STOP:.4e}")
    lines += [".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              "linearize"]
    lines.append(f"wrdata {path.replace('.sp', '.dat')} " + " ".join(probes))
    lines += [".endc", ".end"]
    return write_deck(lines, path)


def pin_deck(corner):
    vdd = CORNERS[corner][1]
    lines = [carry_header(f"carry_pin {corner}", corner)]
    lines.append(ramp("ci", "ci", 100e-12, vdd))
    lines.append("Xs ci co H HN A VDD VSS carry_stage")
    lines.append("Cco co 0 2f")
    return finish(lines, f"{OUT}/carry_pin_{corner}.sp", ["v(ci)", "i(Vci)"])


def stage_deck(corner, load):
    vdd = CORNERS[corner][1]
    lines = [carry_header(f"carry_stage {corner}", corner)]
    probes = []
    for k, slew in enumerate(SLEWS):
        lines.append(ramp(f"in{k}", f"in{k}", slew, vdd))
        lines.append(f"Xs{k} in{k} co{k} H HN A VDD VSS carry_stage")
        lines.append(f"Cco{k} co{k} 0 {load:.4e}")
        lines.append(f"Xi{k} in{k} y{k} VDD VSS inv_hv")
        lines.append(f"Cy{k} y{k} 0 {load:.4e}")
        probes += [f"v(in{k})", f"v(co{k})", f"v(y{k})"]
    return finish(lines, f"{OUT}/carry_stage_{corner}.sp", probes)


def chain_deck(corner):
    vdd = CORNERS[corner][1]
    lines = [carry_header(f"carry_chain {corner}", corner)]
    lines.append(ramp("in", "in", 100e-12, vdd))
    probes = ["v(in)"]
    for n in LENGTHS:
        lines.append(f"Xhead_{n} in c0_{n} VDD VSS inv_hv")
        for k in range(1, n + 1):
            lines.append(f"Xs{k}_{n} c{k - 1}_{n} c{k}_{n} H HN A VDD VSS carry_stage")
        lines.append(f"Xtail_{n} c{n}_{n} out_{n} VDD VSS inv_hv")
        lines.append(f"Cout_{n} out_{n} 0 10f")
        probes += [f"v(c{k}_{n})" for k in range(n + 1)] + [f"v(out_{n})"]
    return finish(lines, f"{OUT}/carry_chain_{corner}.sp", probes)


def cross(t, y, level, after, rising):
    mask = t >= after
    t, y = t[mask], y[mask]
    for k in range(1, len(y)):
        if (y[k - 1] < level <= y[k]) if rising else (y[k - 1] > level >= y[k]):
            return t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])
    return float("nan")


def timing(t, y, vdd, after, rising):
    mid = cross(t, y, 0.5 * vdd, after, rising)
    lo = cross(t, y, (0.2 if rising else 0.8) * vdd, after, rising)
    hi = cross(t, y, (0.8 if rising else 0.2) * vdd, after, rising)
    return mid, hi - lo


def pin_cap(corner):
    vdd = CORNERS[corner][1]
    columns, data = load(f"{OUT}/carry_pin_{corner}.dat")
    t, current = data[:, 0], -data[:, columns.index("i(vci)")]
    charges = []
    for start in (RISE_AT, FALL_AT):
        mask = (t >= start - 0.1e-9) & (t <= start + 8e-9)
        charges.append(abs(numpy.trapezoid(current[mask], t[mask])))
    return max(charges) / vdd, [q / vdd for q in charges]


def stage_table(corner):
    vdd = CORNERS[corner][1]
    columns, data = load(f"{OUT}/carry_stage_{corner}.dat")
    t = data[:, 0]
    table = {"pass": {True: [], False: []}, "inv": {True: [], False: []}}
    for k, slew in enumerate(SLEWS):
        vin = data[:, columns.index(f"v(in{k})")]
        for rising, after in ((True, RISE_AT - 0.1e-9), (False, FALL_AT - 0.1e-9)):
            t_in, _ = timing(t, vin, vdd, after, rising)
            for kind, node, out_rising in (("pass", f"v(co{k})", rising), ("inv", f"v(y{k})", not rising)):
                t_out, slew_out = timing(t, data[:, columns.index(node)], vdd, after, out_rising)
                table[kind][rising].append((slew, t_out - t_in, slew_out))
    return table


def lookup(rows, slew):
    slews = numpy.log([r[0] for r in rows])
    delay = numpy.interp(numpy.log(slew), slews, [r[1] for r in rows])
    out = numpy.interp(numpy.log(slew), slews, [r[2] for r in rows])
    return delay, out


def chain_delays(corner):
    vdd = CORNERS[corner][1]
    columns, data = load(f"{OUT}/carry_chain_{corner}.dat")
    t = data[:, 0]
    vin = data[:, columns.index("v(in)")]
    result = {}
    for rising, after in ((True, RISE_AT - 0.1e-9), (False, FALL_AT - 0.1e-9)):
        t_in, _ = timing(t, vin, vdd, after, rising)
        for n in LENGTHS:
            nodes = []
            for k in range(n + 1):
                t_k, slew_k = timing(t, data[:, columns.index(f"v(c{k}_{n})")], vdd, after, not rising)
                nodes.append((t_k - t_in, slew_k))
            result[(rising, n)] = nodes
    return result


if __name__ == "__main__":
    corners = [c for c in CORNERS if c in sys.argv] or ["typ"]
    if "--report" not in sys.argv:
        run_all([pin_deck(c) for c in corners])
    caps = {c: pin_cap(c) for c in corners}
    for c in corners:
        print(f"{c}: C(CI) = {1e15 * caps[c][0]:.2f} fF (rise {1e15 * caps[c][1][0]:.2f}, fall {1e15 * caps[c][1][1]:.2f})")
    if "--report" not in sys.argv:
        run_all([stage_deck(c, caps[c][0]) for c in corners] + [chain_deck(c) for c in corners])
    for c in corners:
        table = stage_table(c)
        print(f"{c}: stage and inverter into C(CI), by input slew")
        for rising in (True, False):
            for k, slew in enumerate(SLEWS):
                p, i = table["pass"][rising][k], table["inv"][rising][k]
                print(f"  in {'rise' if rising else 'fall'} slew {1e12 * slew:6.0f} ps: pass d {1e12 * p[1]:7.1f} s {1e12 * p[2]:7.1f} | inv d {1e12 * i[1]:7.1f} s {1e12 * i[2]:7.1f}")
        chains = chain_delays(c)
        print(f"{c}: chain, head input edge to node N")
        for rising in (True, False):
            node_rising = not rising
            d1 = lookup(table["pass"][node_rising], 100e-12)[0]
            d_inv, slew = lookup(table["inv"][rising], 100e-12)
            for n in LENGTHS:
                nodes = chains[(rising, n)]
                real = nodes[n][0]
                chain_only = nodes[n][0] - nodes[0][0]
                simple = d_inv + n * d1
                sta, s = d_inv, slew
                for _ in range(n):
                    d, s = lookup(table["pass"][node_rising], s)
                    sta += d
                print(f"  node {'fall' if rising else 'rise'} N={n:2d}: real {1e12 * real:7.1f} ps (head {1e12 * nodes[0][0]:6.1f}, chain {1e12 * chain_only:7.1f}, slew {1e12 * nodes[n][1]:7.1f}) "
                      f"| inv+N*d1 {1e12 * simple:7.1f} ratio {real / simple:5.2f} | chain/N*d1 {chain_only / (n * d1):5.2f} "
                      f"| sta {1e12 * sta:7.1f} ratio {real / sta:5.2f}")
