#!/usr/bin/env python3
"""Hand value of the 3T XOR's degraded 0 from Eq. 1, with the kit's own PSP parameters."""

import argparse
import ast
import math
import operator
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "xor3t.sp"
LIMITS = ROOT / "signoff" / "hvadders.limits.toml"

# PSP 103.6 constants
KBOL = 1.3806505e-23
QELE = 1.6021918e-19
EPSO = 8.8541878176e-12
EPSRSI = 11.8
QMN = 5.951993
QMP = 7.448711
LEN = 1.0e-6
WEN = 1.0e-6
KELVIN = 273.15

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class HandError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise HandError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def evaluate(text, names):
    """Arithmetic of a model card value, with the names it may use. Anything else is refused."""

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise HandError(f"unknown name {node.id!r} in {text!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise HandError(f"can't evaluate {text!r}")

    try:
        tree = ast.parse(text.strip().strip("'\"{}"), mode="eval")
    except SyntaxError:
        raise HandError(f"can't parse {text!r}") from None
    try:
        return walk(tree)
    except ZeroDivisionError:
        raise HandError(f"division by zero in {text!r}") from None


def joined_lines(text):
    """Cards with their continuation lines joined, comments dropped."""
    cards = []
    for line in text.split("\n"):
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line)
    return cards


def read_section(path, section):
    """The .param values and the included files of one .LIB section of a corner file."""
    text = Path(path).read_text()
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text)
    if not match:
        raise HandError(f"{path}: no section {section}")
    params, includes = {}, []
    for card in joined_lines(match[1]):
        words = card.split()
        if words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", card[len(words[0]):]):
                params[name.lower()] = evaluate(value, params)
        elif words[0].lower() == ".include":
            includes.append(Path(path).parent / words[1].strip("'\""))
    return params, includes


def model_card(files, subckt):
    """Raw values of the PSP card that the kit's subcircuit instantiates, found through its includes."""
    for path in files:
        text = Path(path).read_text()
        body = re.search(rf"(?ims)^\.subckt\s+{re.escape(subckt)}\s(.*?)^\.ends\b", text)
        if not body:
            continue
        instance = re.search(r"(?im)^\s*N\w+\s+\w+\s+\w+\s+\w+\s+\w+\s+(\w+)", body[1])
        include = re.search(r"(?im)^\.include\s+(\S+)", body[1])
        if not instance or not include:
            raise HandError(f"{path}: subcircuit {subckt} has no model instance or no parameter file")
        model = instance[1].lower()
        cards = joined_lines((Path(path).parent / include[1].strip("'\"")).read_text())
        for card in cards:
            words = card.split()
            if len(words) > 2 and words[0].lower() == ".model" and words[1].lower() == model:
                pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(words[3:]))
                return {name.lower(): value for name, value in pairs}
        raise HandError(f"{include[1]}: no .model {model}")
    raise HandError(f"no subcircuit {subckt} in {', '.join(map(str, files))}")


def deck_params(path):
    params = {}
    for card in joined_lines(Path(path).read_text()):
        if card.split()[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", card):
                params[name.lower()] = value
    return params


def corner(name, path=LIMITS):
    with open(path, "rb") as handle:
        for entry in tomllib.load(handle).get("corner", []):
            if entry.get("name") == name:
                return entry["process"], float(entry["vdd"]), float(entry["temp"])
    raise HandError(f"{path}: no corner {name}")


class Model:
    def __init__(self, raw, names):
        self.raw, self.names = raw, names

    def __call__(self, name):
        if name not in self.raw:
            raise HandError(f"the model card has no {name}")
        return evaluate(self.raw[name], self.names)


def threshold_terms(model, width, length, temp, gate_bulk):
    """Eq. 1's VT0, gamma and phi0 and PSP's DIBL coefficients at one geometry and temperature, in PSP's PMOS signs."""
    if model("swgeo") != 1:
        raise HandError("the card is not a global (SWGEO = 1) PSP model")
    if model("type") != -1:
        raise HandError("the card is not a PMOS")

    # Geometry
    inverse_l = LEN / length
    inverse_w = WEN / width
    delta_l = model("lvaro") * (1 + model("lvarl") * inverse_l) * (1 + model("lvarw") * inverse_w)
    delta_w = model("wvaro") * (1 + model("wvarl") * inverse_l) * (1 + model("wvarw") * inverse_w)
    length_e = max(length + delta_l - 2 * model("lap"), 1e-9)
    width_e = max(width + delta_w - 2 * model("wot"), 1e-9)
    ile, iwe = LEN / length_e, WEN / width_e

    # Flat band, oxide and doping at this geometry
    vfb = model("vfbo") + model("vfbl") * ile + model("vfbw") * iwe + model("vfblw") * ile * iwe
    stvfb = model("stvfbo") + model("stvfbl") * ile + model("stvfbw") * iwe + model("stvfblw") * ile * iwe
    tox = model("toxo")
    cox = EPSO * model("epsroxo") / tox
    nsub0 = model("nsubo") * max(1 + model("nsubw") * iwe * math.log(1 + width_e / model("wseg")), 1e-3)
    npck = model("npck") * max(1 + model("npckw") * iwe * math.log(1 + width_e / model("wsegp")), 1e-3)
    lpck = model("lpck") * max(1 + model("lpckw") * iwe * math.log(1 + width_e / model("wsegp")), 1e-3)
    if length_e > 2 * lpck:
        spread = 7.5e10
        step = math.sqrt(nsub0 + 0.5 * npck) - math.sqrt(nsub0)
        nsub = (math.sqrt(nsub0) + spread * math.log(1 + 2 * lpck / length_e * (math.exp(step / spread) - 1))) ** 2
    elif length_e >= lpck:
        nsub = nsub0 + npck * lpck / length_e
    else:
        nsub = nsub0 + npck * (2 - length_e / lpck)
    neff = min(max(nsub * (1 - model("fol1") * ile - model("fol2") * ile * ile), 1e20), 1e26)
    dphib = (model("dphibo") + model("dphibl") * ile ** model("dphiblexp") + model("dphibw") * iwe
             + model("dphiblw") * ile * iwe)

    # The threshold below takes phit1 = phit, which holds only without interface states or subthreshold SCE
    ct = ((model("cto") + model("ctl") * ile ** model("ctlexp")) * (1 + model("ctw") * iwe)
          * (1 + model("ctlw") * ile * iwe))
    psce = model("pscel") * ile ** model("pscelexp") * (1 + model("pscew") * iwe)
    if ct > 0 or psce > 0:
        raise HandError(f"CT = {ct:g} or PSCE = {psce:g} is above zero, which this calculation leaves out")

    # Temperature
    kelvin = temp + KELVIN + model("dta")
    phit = KBOL * kelvin / QELE
    delta_t = kelvin - (KELVIN + model("tr"))
    vfb_t = vfb + stvfb * delta_t * (1 + model("st2vfbo") * delta_t)
    gap = 1.179 - 9.025e-5 * kelvin - 3.05e-7 * kelvin ** 2
    states = (1.045 + 4.5e-4 * kelvin) * (0.523 + 1.4e-3 * kelvin - 1.48e-6 * kelvin ** 2) * kelvin ** 2 / 9.0e4
    states = max(states, 1e-3)
    phib = max(gap + dphib + 2 * phit * math.log(neff * states ** -0.75 * 4.0e-26), 0.05)
    epssi = EPSO * EPSRSI
    body = math.sqrt(2 * QELE * neff * epssi / phit) / cox
    gamma_doping = body * math.sqrt(phit)

    # Quantum-mechanical shift, as PSP applies it with QMC
    qq = 0.4 * QMP * model("qmc") * cox ** (2 / 3)
    charge = math.sqrt(phit * body * body * phib)
    dphibq = 0.75 * qq * charge ** (2 / 3)
    phib += dphibq
    body *= 1 + 2 * (2 / 3) * dphibq / charge

    # Doping seen at M3's gate-bulk voltage (DNSUB)
    vnsub, slope = model("vnsubo"), max(model("nslpo"), 1e-3)
    x, y = 0.0, gate_bulk - vnsub
    rise = min(max(model("dnsubo"), 0.0), 1.0) * 0.5 * (x + y + math.sqrt((x - y) ** 2 + slope))
    gamma = body * math.sqrt(1 + rise) * math.sqrt(phit)

    phi0 = phib + 2 * phit
    vt0 = vfb_t + phi0 + gamma * math.sqrt(phi0)
    cf = model("cfl") * ile ** model("cflexp") * (1 + model("cfw") * iwe)

    # Poly depletion, only to state its size
    kp = 0.0
    if model("npo") > 0:
        npoly = max(model("npo") * max(1e-6, 1 + model("npl") * ile), 8.0e7 / tox ** 2, 5.0e24)
        kp = 2 * cox * cox * phit / (QELE * npoly * epssi)
    return {"le_um": length_e * 1e6, "we_um": width_e * 1e6, "tox_nm": tox * 1e9, "neff_cm3": neff * 1e-6,
            "vfb": vfb_t, "dphib": dphib, "dphibq": dphibq, "phi0": phi0, "gamma_doping": gamma_doping,
            "gamma": gamma, "vt0": vt0, "cf": cf, "cfb": min(max(model("cfbo"), 0.0), 1.0), "cfd": model("cfdo"),
            "poly_factor": 0.25 * gamma / math.sqrt(phit) * kp}


def dibl(terms, vsb, vds):
    """The alpha_V term of Eq. 1 as PSP writes it (CF, CFB, CFD)."""
    vdsx = vds * vds / (math.sqrt(vds * vds + 0.01) + 0.1)
    vdsp = vdsx if terms["cfd"] < 1e-10 else 2 * (math.sqrt(1 + terms["cfd"] * vdsx) - 1) / terms["cfd"]
    return terms["cf"] * vdsp * (1 + terms["cfb"] * (vsb + 0.5 * (vds - vdsx)))


def vtp(terms, vsb, vds):
    """|VTP| by Eq. 1, body effect less DIBL. PSP's smoothing of VSB near 0 V is left out."""
    body = terms["gamma"] * (math.sqrt(vsb + terms["phi0"]) - math.sqrt(terms["phi0"]))
    return terms["vt0"] + body - dibl(terms, vsb, vds)


def settled_low(terms, vdd):
    """The level at which M3 turns off: low = |VTP| with source at low, body at VDD and drain at 0 V."""

    def excess(low):
        return low - vtp(terms, vdd - low, low)

    low, high = 1e-6, vdd
    if not excess(low) < 0 < excess(high):
        raise HandError(f"no level between 0 and {vdd} V equals |VTP| at its own bias")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def agrees(simulated, hand, tolerance=0.25):
    """Whether the simulated level is within the tolerance of the hand value, as a ratio either way."""
    if not (simulated > 0 and hand > 0 and math.isfinite(simulated) and math.isfinite(hand)):
        raise HandError(f"levels {simulated!r} and {hand!r} can't be compared")
    return 1 - tolerance <= simulated / hand <= 1 + tolerance


def hand_value(corner_name="typ", deck=DECK, limits=LIMITS, models=None):
    process, vdd, temp = corner(corner_name, limits)
    folder = Path(models or Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models")
    params, includes = read_section(folder / "cornerMOShv.lib", f"mos_{process}")
    geometry = deck_params(deck)
    try:
        width, length = spice_number(geometry["pmos_w"]), spice_number(geometry["pmos_l"])
    except KeyError as missing:
        raise HandError(f"{deck}: no .param {missing}") from None
    names = params | {"pre_layout": 1.0, "rfmode": 0.0, "w": width, "l": length, "ng": 1.0, "trise": 0.0}
    model = Model(model_card(includes, "sg13_hv_pmos"), names)
    # M3's gate is B at 0 V and its body is at VDD
    terms = threshold_terms(model, width, length, temp, gate_bulk=vdd)
    low = settled_low(terms, vdd)
    terms |= {"vdd": vdd, "low00_hand": low, "low00_hand_pct": 100 * low / vdd, "vsb": vdd - low,
              "dibl_mv": 1e3 * dibl(terms, vdd - low, low),
              "poly_depletion_mv": 1e3 * terms["poly_factor"] * (vdd - low + terms["phi0"])}
    return terms


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--models", help="the kit's ngspice model folder")
    args = parser.parse_args(argv)
    try:
        terms = hand_value(args.corner, models=args.models)
    except (HandError, OSError, KeyError, ValueError) as error:
        print(f"xor3t_hand: {error}", file=sys.stderr)
        return 1
    for name, value in terms.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
