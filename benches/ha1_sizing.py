"""HA_1 sizes on the schematic: swing, worst delays and energy of the ha1_swing bench at typ and slow."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sizing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "ha1_swing.sp")
BENCH = os.path.join(ROOT, "benches", "ha1_swing.toml")
SCHEMATIC = os.path.join(ROOT, "cells", "ha_1_hv.spice")

# widths in um: the XX2 module's groups as in xx2_sizing.py (Wp, Wns, Wn, Wps), then the carry's
# transmission gate NMOS (XMNT) and PMOS (XMPT) and its pull-down (XMNP); the loop stays at 0.30
GROUPS = {"XMPA": 0, "XMPB": 0, "XMNA": 1, "XMNB": 1, "XMNC": 2, "XMND": 2, "XMPC": 3, "XMPD": 3,
          "XMNT": 4, "XMPT": 5, "XMNP": 6}
XX2 = (1.1, 0.5, 0.5, 0.9)
SIZES = {
    "carry_minimum": (*XX2, 0.3, 0.3, 0.3),
    "carry_small": (*XX2, 0.3, 0.6, 0.3),
    "carry_half": (*XX2, 0.5, 1.1, 0.5),
    "carry_full": (*XX2, 1.0, 2.2, 1.0),
    "gate_n_up": (*XX2, 0.5, 0.6, 0.3),
    "gate_p_up": (*XX2, 0.3, 1.1, 0.3),
    "gate_p_full": (*XX2, 0.3, 2.2, 0.3),
    "pull_down_up": (*XX2, 0.3, 0.6, 0.5),
    "pull_down_full": (*XX2, 0.3, 0.6, 1.0),
    "gate_up": (*XX2, 0.5, 1.1, 0.3),
    "pull_down_wide": (*XX2, 0.3, 0.6, 0.7),
    "pull_down_wide_gate_p_up": (*XX2, 0.3, 0.75, 0.7),
    "pull_down_wide_gate_p_down": (*XX2, 0.3, 0.45, 0.7),
    "pull_down_wider": (*XX2, 0.3, 0.6, 0.85),
    "pull_down_wide_module_up": (1.5, 0.7, 0.7, 1.2, 0.3, 0.6, 0.7),
    "pull_down_wide_module_small": (0.9, 0.4, 0.4, 0.75, 0.3, 0.6, 0.7),
    "gate_minimum_pull_down_up": (*XX2, 0.3, 0.3, 0.5),
    "gate_minimum_pull_down_wide": (*XX2, 0.3, 0.3, 0.7),
    "gate_minimum_pull_down_full": (*XX2, 0.3, 0.3, 1.0),
    "module_up": (1.5, 0.7, 0.7, 1.2, 0.3, 0.6, 0.3),
    "module_full": (2.2, 1.0, 1.0, 2.2, 0.3, 0.6, 0.3),
    "module_small": (0.9, 0.4, 0.4, 0.75, 0.3, 0.6, 0.3),
}

# the least EDP at slow and within 1.1 % of the least at typ, as drawn in cells/ha_1_hv.spice
CHOSEN = "pull_down_wide"


def resized(widths):
    return sizing.resized(SCHEMATIC, GROUPS, widths)


def run(size, corner, keep=None):
    values = sizing.run(DECK, BENCH, "ha_1_hv", resized(SIZES[size]), corner, copies=("", "tg3"),
                        keep=keep, label=f"ha1_{size}")
    return size, corner, values


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs ha1_swing on resized HA_1 schematics.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--keep", help="keep the run folders under this folder")
    parser.add_argument("sizes", nargs="*", help="names of SIZES to run (default: all)")
    options = parser.parse_args(arguments)
    names = options.sizes or list(SIZES)
    unknown = sorted(set(names) - set(SIZES))
    if unknown:
        parser.error(f"no such size: {', '.join(unknown)}")
    jobs = [(size, corner) for size in names for corner in sizing.CORNERS]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, keep=options.keep), jobs))
    print("size                        corner  Wp    Wns   Wn    Wps   Wnt   Wpt   Wnp   low%    high%   S_ps    CO_ps"
          "   delay_ps  energy_fJ  EDP_fJns  tg3_low%  tg3_high%")
    for size, corner, values in results:
        edp = values["delay_max_ps"] * values["energy_fj"] / 1000
        print(f"{size:27s} {corner:6s} " + " ".join(f"{w:5.2f}" for w in SIZES[size])
              + f" {values['low_max_pct']:7.4f} {values['high_min_pct']:7.3f} {values['s_delay_max_ps']:7.1f}"
              f" {values['co_delay_max_ps']:7.1f} {values['delay_max_ps']:9.1f} {values['energy_fj']:10.1f}"
              f" {edp:9.1f} {values['tg3_low_max_pct']:9.4f} {values['tg3_high_min_pct']:10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
