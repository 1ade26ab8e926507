import os, re, shutil, subprocess
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, "..", "..", "build", "review2")
os.makedirs(OUT, exist_ok=True)
shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), OUT)
CORNERS = {"typ": ("mos_tt", 3.3, 25), "slow": ("mos_ss", 3.0, 125)}
SEQUENCE = ["00", "01", "00", "10", "00", "11", "01", "10", "01", "11", "10", "11", "00"]
PERIOD = 10e-9
EDGE = 100e-12


def header(title, corner):
    section, vdd, temp = CORNERS[corner]
    return (f"{title}\n"
            f".lib cornerMOShv.lib {section}\n"
            f".include {HERE}/xx2.spice\n"
            f".temp {temp}\n"
            f".param vdd={vdd}\n"
            f"Vdd VDD 0 {{vdd}}\n"
            f"Vss VSS 0 0\n")


def pwl(levels, vdd, invert=False):
    points = []
    last = None
    for k, level in enumerate(levels):
        value = vdd * (1 - level if invert else level)
        if k == 0:
            points.append((0.0, value))
        elif value != last:
            start = k * PERIOD
            points += [(start, last), (start + EDGE, value)]
        last = value
    return "PWL(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def write_deck(lines, path):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def load(path):
    import numpy
    with open(path) as handle:
        columns = handle.readline().lower().split()
    return columns, numpy.loadtxt(path, skiprows=1)


def run(deck_path):
    log = deck_path.replace(".sp", ".log")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=OUT, env=env,
                            capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return values


def run_all(decks):
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(decks, pool.map(run, decks)))
