"""One batch run of ngspice in a run folder, with the kit's .spiceinit and PDK set."""

import os
import re
import shutil
import subprocess


class NgspiceError(Exception):
    pass


def errors(log):
    return [line for line in log.splitlines()
            if re.match(r"\s*(error|fatal)", line, re.I)
            or re.search(r"simulation\(s\) aborted|timestep too small", line, re.I)]


def run(folder, deck, log_name):
    """Runs deck in folder, writes its output to log_name there, and fails on any error line."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(kit):
        raise NgspiceError(f"the kit's {kit} is missing")
    shutil.copy(kit, folder)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "PDK": "ihp-sg13g2"})
    except OSError as error:
        raise NgspiceError(f"ngspice did not run: {error}") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(log)
    found = errors(log)
    if result.returncode != 0 or found:
        raise NgspiceError(f"ngspice failed on {deck} in {folder}: {found[0] if found else f'exit {result.returncode}'}")
