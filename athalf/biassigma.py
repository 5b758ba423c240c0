"""Sigma of each bias port's current from the block's MOSFETs, and the ports' headroom: a
design script.

    python3 -m athalf.biassigma [--corner NAME] [--block FILE]

At one corner (tt unless --corner), on the bias netlist at FILE (blocks/bias.spice unless
--block; the extraction that `signoff extract signoff/athalf_dcc.toml bias` writes is
build/extracted/bias.spice), with the loads of benches/bias.sp's copy x1 (a diode-connected
pfet_01v8 W 2 L 1 at vdd for each 20 uA port, five of them for ib_vco's 100 uA) and en at vdd:
  1. sensitivity: every MOSFET's gate sits behind its own DC source (0 V,
     athalf.dccsigma.with_gate_source), which moves that device's threshold by +DV and -DV
     in turn (an nfet's gate sees V(g) - DV, a pfet's
     V(g) + DV), one .op each, all in one ngspice run: each port's current change in % per mV;
  2. sigma(Vt) of each device from the kit's own mismatch model (SKY130's
     libs.tech/combined/continuous/models_fet.spice and models_global.spice): for
     nfet_01v8 3.356 mV um / sqrt(W L) times the size factor of its delvto,
     (0.008 x 8 / L + 0.992)(0.035 x 7 / W + 0.965)(0.001 x 56 / (W L) + 0.999); for
     pfet_01v8 5.856 mV um / sqrt(W L); W and L of the instance (one finger in an extraction);
  3. sigma of each port's current: the root sum of squares of sensitivity x sigma(Vt) over
     the devices, printed as bias.sigma_<port>_pct, with the largest terms;
  4. headroom: with no loads, every port held at 0.2, 0.25 and 0.6 V in turn (one .op each):
     bias.ib_<port>_held_020_ua (and _025, _060) and bias.ib_<port>_02_over_06, the ratio of
     the currents at 0.2 and 0.6 V.
Not included: the resistor's mismatch and the loads' own devices; devices taken as
independent (each instance its own draw, as the kit's _mm models draw them).
Every failed run or parse raises (an `Error` line, exit 1), never a zero.
"""
import argparse
import math
import re
import sys
from pathlib import Path

from . import corners, ngspice
from .dccsigma import combine, with_gate_source
from .dccsigma import devices as devices_of

ROOT = corners.ROOT
BLOCK = ROOT / "blocks" / "bias.spice"
PORTS = ["cp", "vco", "cml", "dcc", "cmp", "det"]
DV = 0.001                  # V: the threshold step for the sensitivity
AVT = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}     # V um: the kit's sw_mm_vth0


class SigmaError(ValueError):
    pass


def sigma_vt(model, w, l):
    """sigma(Vt) in V of one instance of MODEL (nfet_01v8 or pfet_01v8) of W x L um, from the
    kit's mismatch term (the nfet's with its delvto size factor)."""
    kind = model.split("__")[-1].lower()
    if kind not in AVT:
        raise SigmaError(f"no mismatch term for {model}")
    if not (w > 0 and l > 0 and math.isfinite(w) and math.isfinite(l)):
        raise SigmaError(f"{model}: W {w} L {l} is not a size")
    sigma = AVT[kind] / math.sqrt(w * l)
    if kind == "nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def body(text):
    """The lines of the subckt bias in TEXT, continuation lines joined; SigmaError when TEXT
    defines no subckt bias with the ports of doc/blocks.md."""
    match = re.search(r"^\s*\.subckt\s+bias\s+([^\n]*)\n(.*?)^\s*\.ends", text, re.M | re.I | re.S)
    if not match:
        raise SigmaError("the netlist defines no subckt bias")
    ports = match[1].split()
    if ports != ["vdd", "vss", "en"] + [f"ib_{p}" for p in PORTS]:
        raise SigmaError(f"subckt bias has ports {' '.join(ports)}")
    return re.sub(r"\n\s*\+", " ", match[2]).split("\n")


def gated(text):
    """The lines of the subckt bias in TEXT with each MOSFET's gate behind a DC source of 0 V
    (athalf.dccsigma.with_gate_source, named Vdvt_<device>): (lines, devices), devices as
    athalf.dccsigma.devices gives them."""
    text = re.sub(r"\n[ \t]*\+", " ", text)          # continuation lines joined first
    devices = devices_of(text, "bias")
    for d in devices:
        text = with_gate_source(text, d["name"], 0.0, "bias")
    return body(text), devices


LOAD = "sky130_fd_pr__pfet_01v8"


def deck(header, text, dv=DV):
    """The sensitivity deck of the bias netlist TEXT (flattened: its ports are top-level
    nets) and its devices."""
    body(text)                                   # the ports checked before anything else
    lines, devices = gated(text)
    out = ["* bias port currents' sensitivity to each MOSFET's threshold", header, *lines,
           "vvss vss 0 0", "vvdd vdd 0 {vdd}", "ven en 0 {vdd}"]
    for p in PORTS:
        n, w = (5, 10) if p == "vco" else (1, 2)
        out += [f"vm_{p} ib_{p} l_{p} 0",
                f"xl_{p} l_{p} l_{p} vdd vdd {LOAD} w={w} l=1 nf={n} ad={0.29 * w:g} "
                f"as={0.29 * w:g} pd={2 * (w + 0.29 * n):g} ps={2 * (w + 0.29 * n):g}"]
    probe = " ".join(f"b_{p}" for p in PORTS)
    control = [".control", "op"] + [f"let b_{p} = -i(vm_{p})" for p in PORTS] + [f"print {probe}"]
    for k, d in enumerate(devices):
        for sign, tag in ((1, "u"), (-1, "d")):
            control += [f"alter vdvt_{d['name']} dc = {sign * dv:.6g}", "op"]
            control += [f"let s{k}{tag}_{p} = -i(vm_{p})" for p in PORTS]
            control += ["print " + " ".join(f"s{k}{tag}_{p}" for p in PORTS)]
        control += [f"alter vdvt_{d['name']} dc = 0"]
    out += control + [".endc", ".end", ""]
    return "\n".join(out), devices


HOLDS = (0.2, 0.25, 0.6)    # V: the port voltages of the headroom check


def hold_deck(header, text, holds=HOLDS):
    """The headroom deck: the bias netlist TEXT flattened, en at vdd, every port held by a
    source at each voltage of HOLDS in turn (one .op each), printing h<k>_<port>, the current
    each port sinks at HOLDS[k]."""
    out = ["* bias port currents held at fixed voltages", header, *body(text),
           "vvss vss 0 0", "vvdd vdd 0 {vdd}", "ven en 0 {vdd}"]
    out += [f"vh_{p} ib_{p} 0 {holds[0]:g}" for p in PORTS]
    control = [".control"]
    for k, v in enumerate(holds):
        control += [f"alter vh_{p} dc = {v:g}" for p in PORTS] + ["op"]
        control += [f"let h{k}_{p} = -i(vh_{p})" for p in PORTS]
        control += ["print " + " ".join(f"h{k}_{p}" for p in PORTS)]
    out += control + [".endc", ".end", ""]
    return "\n".join(out)


def held(found, holds=HOLDS):
    """{port: [current A at each of HOLDS]} from the printed figures; SigmaError when one is
    missing or not positive."""
    out = {}
    for p in PORTS:
        values = [found.get(f"h{k}_{p}") for k in range(len(holds))]
        if any(v is None or not v > 0 for v in values):
            raise SigmaError(f"ib_{p} has no positive current at every held voltage")
        out[p] = values
    return out


def sensitivities(found, devices, dv=DV):
    """({port: base current A}, {port: {device name: % per mV}}) from the printed figures;
    SigmaError when one is missing or a base current is not positive."""
    base = {}
    for p in PORTS:
        v = found.get(f"b_{p}")
        if v is None or not v > 0:
            raise SigmaError(f"no positive base current of ib_{p}")
        base[p] = v
    sens = {p: {} for p in PORTS}
    for k, d in enumerate(devices):
        for p in PORTS:
            up, down = found.get(f"s{k}u_{p}"), found.get(f"s{k}d_{p}")
            if up is None or down is None:
                raise SigmaError(f"the run printed no current of ib_{p} for {d['name']}")
            sens[p][d["name"]] = 100 * (up - down) / (2 * dv * 1e3) / base[p]
    return base, sens


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athalf.biassigma",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", choices=list(corners.CORNERS))
    parser.add_argument("--block", default=str(BLOCK),
                        help="the bias netlist (default blocks/bias.spice)")
    args = parser.parse_args(argv)
    name, block = args.corner, args.block
    block = Path(block)
    if not block.is_file():
        raise SigmaError(f"{block} is missing")
    text, devices = deck(corners.header(corners.CORNERS[name]), block.read_text())
    folder = ROOT / "build" / "dev" / "biassigma" / name
    found, _ = ngspice.run(text, folder, "sens")
    base, sens = sensitivities(found, devices)
    found_h, _ = ngspice.run(hold_deck(corners.header(corners.CORNERS[name]), block.read_text()),
                             folder, "hold")
    currents = held(found_h)
    sigmas = {d["name"]: 1e3 * sigma_vt(d["model"], d["w"], d["l"]) for d in devices}
    what = {d["name"]: f"({d['model'].split('__')[-1]} d {d['d']} g {d['g']} W {d['w']:g} L {d['l']:g})"
            for d in devices}
    print(f"# {block}: {len(devices)} MOSFETs, corner {name}")
    for p in PORTS:
        total, shares = combine(sens[p], sigmas)
        print(f"bias.ib_{p}_ua = {base[p] * 1e6:.4f}")
        print(f"bias.sigma_{p}_pct = {total:.4f}")
        top = ", ".join(f"{n} {what[n]} {t:.3f}" for n, t in shares[:4])
        print(f"# ib_{p}: largest terms (%): {top}")
        for v, i in zip(HOLDS, currents[p]):
            print(f"bias.ib_{p}_held_{round(v * 100):03d}_ua = {i * 1e6:.4f}")   # at v volts
        print(f"bias.ib_{p}_02_over_06 = {currents[p][0] / currents[p][-1]:.4f}")
    return 0


def guarded(argv=None):
    """main, with every failure an `Error` line and exit 1: a script that can't make its
    figures fails."""
    try:
        return main(argv)
    except Exception as error:
        print(f"Error: biassigma: {type(error).__name__}: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(guarded())
