"""FA18 sizes on the schematic: swing, worst delays and energy of the fa18_swing bench at typ and slow."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sizing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "fa18_swing.sp")
BENCH = os.path.join(ROOT, "benches", "fa18_swing.toml")
SCHEMATIC = os.path.join(ROOT, "cells", "fa18_hv.spice")

# widths in um: module 1's XOR pass PMOS, its four NMOS, its headed pull-up,
# the NMOS of modules 2 and 3, the PMOS of module 2, the PMOS of module 3; the loop stays at 0.30
GROUPS = {"XMPA": 0, "XMPB": 0, "XMNA": 1, "XMNB": 1, "XMNC": 1, "XMND": 1, "XMPC": 2, "XMPD": 2,
          "XMNS": 3, "XMNT": 3, "XMNK": 3, "XMNJ": 3, "XMPS": 4, "XMPT": 4, "XMPK": 5, "XMPJ": 5}
SIZES = {
    "xx2_full": (2.2, 1.0, 2.2, 0.5, 1.1, 1.1),
    "module1_up": (1.5, 0.7, 1.2, 0.5, 1.1, 1.1),
    "xx2": (1.1, 0.5, 0.9, 0.5, 1.1, 1.1),
    "pass_full": (1.1, 0.5, 0.9, 1.0, 2.2, 2.2),
    "pass_up": (1.1, 0.5, 0.9, 0.7, 1.5, 1.5),
    "all_up": (1.5, 0.7, 1.2, 0.7, 1.5, 1.5),
    "all_full": (2.2, 1.0, 2.2, 1.0, 2.2, 2.2),
    "pass_small": (1.1, 0.5, 0.9, 0.3, 0.6, 0.6),
    "small": (0.75, 0.35, 0.6, 0.35, 0.75, 0.75),
    "pass_small_m1_up": (1.5, 0.7, 1.2, 0.3, 0.6, 0.6),
    "pass_small_m1_full": (2.2, 1.0, 2.2, 0.3, 0.6, 0.6),
    "pass_minimum": (1.1, 0.5, 0.9, 0.3, 0.3, 0.3),
    "pass_p_up": (1.1, 0.5, 0.9, 0.3, 0.9, 0.9),
    "pass_small_m1_small": (0.75, 0.35, 0.6, 0.3, 0.6, 0.6),
    "pass_small_n_up": (1.1, 0.5, 0.9, 0.4, 0.6, 0.6),
    "pass_small_p_up": (1.1, 0.5, 0.9, 0.3, 0.75, 0.75),
    "pass_small_m1_up_a_little": (1.3, 0.6, 1.0, 0.3, 0.6, 0.6),
    "carry_p_up": (1.1, 0.5, 0.9, 0.3, 0.6, 1.2),
    "carry_p_up_a_little": (1.1, 0.5, 0.9, 0.3, 0.6, 0.9),
}


def resized(widths):
    return sizing.resized(SCHEMATIC, GROUPS, widths)


def run(size, corner, keep=None):
    values = sizing.run(DECK, BENCH, "fa18_hv", resized(SIZES[size]), corner, copies=("", "tg3"),
                        keep=keep, label=f"fa18_{size}")
    return size, corner, values


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs fa18_swing on resized FA18 schematics.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--keep", help="keep the run folders under this folder")
    parser.add_argument("sizes", nargs="*", help="names of SIZES to run (default: all)")
    options = parser.parse_args(arguments)
    names = options.sizes or list(SIZES)
    jobs = [(size, corner) for size in names for corner in sizing.CORNERS]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, keep=options.keep), jobs))
    print("size         corner  Wp1   Wn1   Wph1  Wn23  Wp2   Wp3   low%    high%   S_ps    CO_ps   delay_ps  energy_fJ"
          "  EDP_fJns  tg3_low%  tg3_high%")
    for size, corner, values in results:
        edp = values["delay_max_ps"] * values["energy_fj"] / 1000
        print(f"{size:12s} {corner:6s} " + " ".join(f"{w:5.2f}" for w in SIZES[size])
              + f" {values['low_max_pct']:7.4f} {values['high_min_pct']:7.3f} {values['s_delay_max_ps']:7.1f}"
              f" {values['co_delay_max_ps']:7.1f} {values['delay_max_ps']:9.1f} {values['energy_fj']:10.1f}"
              f" {edp:9.1f} {values['tg3_low_max_pct']:9.4f} {values['tg3_high_min_pct']:10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
