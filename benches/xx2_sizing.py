"""XX2 sizes on the schematic: swing, worst delay and energy of the xx2_swing bench at typ and slow."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sizing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "xx2_swing.sp")
BENCH = os.path.join(ROOT, "benches", "xx2_swing.toml")
SCHEMATIC = os.path.join(ROOT, "cells", "xx2_hv.spice")

# widths in um: XOR pass PMOS (XMPA, XMPB), XOR footed pull-down (XMNA, XMNB),
# XNOR pass NMOS (XMNC, XMND), XNOR headed pull-up (XMPC, XMPD); the loop stays at 0.30
GROUPS = {"XMPA": 0, "XMPB": 0, "XMNA": 1, "XMNB": 1, "XMNC": 2, "XMND": 2, "XMPC": 3, "XMPD": 3}
SIZES = {
    "full": (2.2, 1.0, 1.0, 2.2),
    "pass_full": (2.2, 0.5, 1.0, 1.1),
    "two_thirds": (1.5, 0.7, 0.7, 1.5),
    "five_ninths": (1.2, 0.55, 0.55, 1.2),
    "half": (1.1, 0.5, 0.5, 1.1),
    "half_wide_nmos": (1.1, 0.6, 0.6, 1.1),
    "wide_nmos_narrow_head": (1.1, 0.6, 0.6, 0.9),
    "half_narrow_head": (1.1, 0.5, 0.5, 0.9),
    "narrower_head": (1.1, 0.5, 0.5, 0.7),
    "nine_twentieths": (1.0, 0.45, 0.45, 1.0),
    "two_fifths": (0.9, 0.4, 0.4, 0.9),
    "third": (0.75, 0.35, 0.35, 0.75),
    "minimum": (0.6, 0.3, 0.3, 0.6),
}
SizingError = sizing.SizingError


def resized(widths):
    return sizing.resized(SCHEMATIC, GROUPS, widths)


def run(size, corner, keep=None):
    values = sizing.run(DECK, BENCH, "xx2_hv", resized(SIZES[size]), corner, copies=("", "tg3"),
                        keep=keep, label=f"xx2_{size}")
    return size, corner, values


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs xx2_swing on resized XX2 schematics.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--keep", help="keep the run folders under this folder")
    options = parser.parse_args(arguments)
    jobs = [(size, corner) for size in SIZES for corner in sizing.CORNERS]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, keep=options.keep), jobs))
    print("size                  corner  Wp    Wns   Wn    Wps   low%    high%   delay_ps  energy_fJ  EDP_fJns"
          "  tg3_low%  tg3_high%  tg3_delay_ps")
    for size, corner, values in results:
        edp = values["delay_max_ps"] * values["energy_fj"] / 1000
        print(f"{size:21s} {corner:6s} " + " ".join(f"{w:5.2f}" for w in SIZES[size])
              + f" {values['low_max_pct']:7.4f} {values['high_min_pct']:7.3f} {values['delay_max_ps']:9.1f}"
              f" {values['energy_fj']:10.1f} {edp:9.1f} {values['tg3_low_max_pct']:9.4f}"
              f" {values['tg3_high_min_pct']:10.3f} {values['tg3_delay_max_ps']:13.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
