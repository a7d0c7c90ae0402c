"""The model bench: block runs at this corner give the model's parameters, then the model's
PSRR is set beside the transistors'. Run by signoff as a command bench."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from abidingrail import model_fit as fit
from abidingrail.measure import MeasureError, psrr_db
from abidingrail.wrdata import DataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "abidingrail.spice"

ACTIVE_LOADS = (10e-3, 1e-3, 0.5e-3)
SLEEP_LOADS = (1e-3, 100e-6, 10e-6)
SWEEP_STEP = {"active": 0.5e-3, "sleep": 30e-6}
VREF = 0.4
VOUT_NOMINAL = 0.9

# nets of the transistor run written at each operating point
OP_NETS = {
    "vin": "v(vin)", "vout": "v(vout)", "vref": "v(vref)",
    "gate": "v(xdut.xcore.gate)", "eaout": "v(xdut.xcore.eaout)", "well": "v(xdut.well)",
    "vp": "v(xdut.vp)", "vq": "v(xdut.vq)", "vtrk": "v(xdut.xcore.vtrk)", "fb": "v(xdut.fb)",
    "vbn": "v(xdut.xcore.vbn)", "vbna": "v(xdut.xcore.vbna)", "act": "v(xdut.xcore.act)",
    "bgood": "v(xdut.xcore.bgood)", "bgoodb": "v(xdut.xcore.bgoodb)", "vpt": "v(xdut.xcore.vpt)",
    "isupply": "-i(vsup)",
}

# frequencies at which the block runs are read
F_DC = 10.0
F_CAP = 1e6
F_MILLER_LOW = 1e5
F_MILLER_HIGH = 1e7


class BenchError(Exception):
    """A block run or figure that the bench cannot use."""


# Top level

def top_level(path=TOP):
    """The top level's wire loads (net -> farads) and its well diode line."""
    wires = {}
    well_diode = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower().startswith("cw_"):
            if len(words) != 4 or words[2].upper() != "VSS":
                raise BenchError(f"{path}: wire load '{line}' is not NAME NET VSS VALUE")
            wires[words[1].lower()] = si(words[3])
        elif words[0].lower() == "xwell":
            well_diode = line.strip()
    for net in ("gate", "well", "eaout", "fbd", "vp", "vqd", "vtrk", "sense", "leak", "vbn", "vbna"):
        if net not in wires:
            raise BenchError(f"{path}: no wire load on {net.upper()}")
    if well_diode is None:
        raise BenchError(f"{path}: no well diode xwell")
    return wires, well_diode


def si(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise BenchError(f"'{text}' is not a number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    unit = match[2].lower()
    if unit not in scale:
        raise BenchError(f"'{text}' has an unknown unit")
    return float(match[1]) * scale[unit]


# Running ngspice

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")

    def run(self, name, body, cells=True):
        deck = self.folder / f"{name}.sp"
        includes = [f".include {self.header}"]
        if cells:
            includes.append(f".include {self.netlist}")
        deck.write_text(f"* {name}\n" + "\n".join(includes) + "\n" + body + "\n.end\n")
        log = self.folder / f"{name}.log"
        start = time.monotonic()
        with open(log, "w") as out:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out,
                                    stderr=subprocess.STDOUT).returncode
        print(f"{name}: {time.monotonic() - start:.0f} s", file=sys.stderr)
        text = log.read_text()
        bad = [line for line in text.splitlines()
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|"
                            r"no such command|Unable to open|Undefined parameter|doAnalyses", line)]
        if status != 0 or bad:
            raise BenchError(f"{name}: ngspice failed (exit {status}): {'; '.join(bad[:3]) or 'see ' + log.name}")
        return text

    def data(self, name, falling=False):
        try:
            return read_wrdata(self.folder / name, falling)
        except DataError as error:
            raise BenchError(str(error)) from None


def point(data, name):
    if name not in data:
        raise BenchError(f"no vector {name}")
    value = data[name]
    if value.size != 1:
        raise BenchError(f"{name}: {value.size} values, expected one operating point")
    return float(np.real(value[0]))


def at(data, name, frequency):
    scale = data["frequency"]
    k = int(np.argmin(np.abs(np.log(scale / frequency))))
    if abs(math.log(scale[k] / frequency)) > 1e-6:
        raise BenchError(f"{frequency:g} Hz is not in the ac record")
    return complex(data[name][k])


# The circuit around the regulator, as in the PSRR benches

def surroundings(vdd, active, load, dut):
    return f"""vsup vs 0 dc {vdd} ac 1
rsup vs vin 0.5
vref vr 0 {VREF}
rref vr vref 10k
vrange vrg 0 {vdd if active else 0}
rrange vrg range 1k
{dut}
xcload vout 0 cap_cmim w=182.6u l=182.6u
* load current; it folds back below about 0.1 V so that Newton's method cannot pull VOUT
* below ground while it searches for the operating point
vload load_set 0 dc {load}
bload vout 0 i=v(load_set)*tanh(v(vout)/0.05)
"""


def transistor_deck(vdd, active, loads):
    lines = [f".include {TOP}", "ibias 0 ibias 1u", "ribias ibias 0 100meg",
             surroundings(vdd, active, loads[0], "xdut vin vout 0 vref ibias range abidingrail"),
             ".control", "set wr_singlescale", "set wr_vecnames"]
    tag = "active" if active else "sleep"

    # One sweep down from the heaviest load, so that each point starts from the last. A cold
    # start at 0.5 mA took over five minutes at ss and 0 C.
    lines.append(f"dc vload {loads[0]} {loads[-1]} {-SWEEP_STEP[tag]}")
    lines += [f"let {name} = {expression}" for name, expression in OP_NETS.items()]
    lines.append(f"wrdata op_{tag}.dat {' '.join(OP_NETS)}")
    lines += ["ac dec 20 5 20meg", f"wrdata psrr_{tag}.dat v(vin) v(vout)", ".endc"]
    return "\n".join(lines)


def model_deck(vdd, active, load, card):
    tag = "active" if active else "sleep"
    return "\n".join([
        card,
        surroundings(vdd, active, load, "xdut vin vout 0 vref range abidingrail"),
        nodeset(vdd),
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"dc vload {load} {load} 1", "let vout_dc = v(vout)", f"wrdata model_op_{tag}.dat vout_dc",
        "ac dec 20 5 20meg", f"wrdata model_psrr_{tag}.dat v(vin) v(vout)", ".endc"])


def nodeset(vdd):
    """Newton's method starts the model from the supply and the regulated output. From 0 V it
    failed at some corners or found the servo railed with the well at VIN."""
    return f".nodeset v(vin)={vdd} v(vout)={VOUT_NOMINAL}"


def label(load):
    return f"{load * 1e6:.0f}u"


# Block runs at an operating point: every port held by a source, one driven at a time

def sources(op, nets):
    return [f"v_{net} {net} 0 dc {op[key]:.9g}" for net, key in nets.items()]


def drive(ports, saved, name):
    lines = []
    for port in ports:
        lines += [f"alter @v_{port}[acmag]=1", "ac dec 10 10 10meg",
                  f"wrdata {name}_{port}.dat {' '.join(saved)}", f"alter @v_{port}[acmag]=0"]
    return lines


def pass_deck(op, wires):
    nets = {"vin": "vin", "gate": "gate", "well": "well", "vout": "vout", "vaux": "vout",
            "vpt": "vpt", "vbn": "vbn", "vbna": "vbna"}
    saved = [f"i(v_{net})" for net in ("vin", "gate", "well", "vout", "vaux")]
    vsd0 = op["vin"] - op["vout"]
    lines = sources(op, nets) + [
        "xpass vin gate vout well sense leak pass_device",
        "xbleed 0 vaux leak bleeder",
        "xtrk vin 0 vaux vpt sense vtrk vbn vbna load_tracker",
        f"cw_sense sense 0 {wires['sense']:g}", f"cw_leak leak 0 {wires['leak']:g}",
        f"cw_vtrk vtrk 0 {wires['vtrk']:g}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"dc v_vin {op['vin']:.9g} {op['vin']:.9g} 1", f"wrdata pass_op.dat {' '.join(saved)}"]
    lines += drive(("gate", "well", "vout", "vaux", "vin"), saved, "pass")
    lines += [f"dc v_gate {op['gate']:.9g} {op['gate'] + 0.3:.9g} 2m", "wrdata pass_vsg.dat i(v_vout)",
              f"dc v_vout {op['vin'] - 0.5:.9g} {op['vin'] - 0.01:.9g} 5m", "wrdata pass_vsd.dat i(v_vout)",
              ".endc"]
    if vsd0 <= 0.01:
        raise BenchError(f"the pass device has {vsd0:.3f} V across it, in dropout")
    return "\n".join(lines)


def amplifier_deck(op, tag):
    nets = {"vin": "vin", "vref": "vref", "fb": "fb", "eaout": "eaout", "vout": "vout",
            "vbn": "vbn", "vbna": "vbna"}
    saved = [f"i(v_{net})" for net in ("eaout", "fb")]
    lines = sources(op, nets) + ["xea vin 0 vref fb eaout vout vbn vbna error_amp",
                                 ".control", "set wr_singlescale", "set wr_vecnames",
                                 f"dc v_vin {op['vin']:.9g} {op['vin']:.9g} 1",
                                 f"wrdata ea_{tag}_op.dat i(v_eaout)"]
    lines += drive(("fb", "eaout", "vout", "vin"), saved, f"ea_{tag}")
    lines += [f"dc v_fb {op['fb'] - 0.1:.9g} {op['fb'] + 0.1:.9g} 1m", f"wrdata ea_{tag}_sweep.dat i(v_eaout)",
              ".endc"]
    return "\n".join(lines)


def buffer_deck(op, tag):
    nets = {"vin": "vin", "eaout": "eaout", "gate": "gate", "vbn": "vbn", "vbna": "vbna", "act": "act"}
    saved = [f"i(v_{net})" for net in ("gate", "eaout")]
    lines = sources(op, nets) + ["xbuf vin 0 eaout gate vbn vbna act gate_buffer",
                                 ".control", "set wr_singlescale", "set wr_vecnames",
                                 f"dc v_vin {op['vin']:.9g} {op['vin']:.9g} 1",
                                 f"wrdata buf_{tag}_op.dat i(v_gate)"]
    lines += drive(("eaout", "gate", "vin"), saved, f"buf_{tag}")
    lines += [f"dc v_gate {op['gate'] - 0.3:.9g} {op['gate']:.9g} 5m", f"wrdata buf_{tag}_pull.dat i(v_gate)",
              ".endc"]
    return "\n".join(lines)


def divider_deck(op):
    nets = {"vout": "vout", "fb": "fb"}
    lines = sources(op, nets) + ["xdiv vout fb 0 divider", ".control", "set wr_singlescale",
                                 "set wr_vecnames"]
    lines += drive(("vout", "fb"), ["i(v_fb)"], "div")
    lines.append(".endc")
    return "\n".join(lines)


def well_deck(ops, tag, wires, well_diode):
    """The feed-forward path: level shift, ff_amp and tracker, with the pass device's well
    as their load and the gate and output held at each load's operating point."""
    first = ops[0]
    nets = {"vin": "vin", "vref": "vref", "vbn": "vbn", "vbna": "vbna", "bgood": "bgood",
            "bgoodb": "bgoodb", "gate": "gate", "vout": "vout"}
    lines = sources(first, nets)
    lines[0] += " ac 1"
    lines += [
        "xlev vin 0 vref vbn vbna bgood bgoodb well vp vq vpt vg vg vxq vxq vxt vxt level_shift",
        "xff vin 0 vp vq vtrk well vbn vbna vm vm ff_amp",
        "xtrk vin 0 vout vpt sense vtrk vbn vbna load_tracker",
        "xpass vin gate vout well sense leak pass_device",
        "xbleed 0 vout leak bleeder",
        well_diode.replace("WELL VSS", "well 0"),
    ]
    for net, node in (("well", "well"), ("vp", "vp"), ("vqd", "vq"), ("vtrk", "vtrk"), ("sense", "sense"),
                      ("leak", "leak")):
        lines.append(f"cw_{net} {node} 0 {wires[net]:g}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for op in ops:
        lines += [f"alter v_gate dc={op['gate']:.9g}", f"alter v_vout dc={op['vout']:.9g}",
                  "ac dec 10 1 10meg", f"wrdata well_{tag}_{op['label']}.dat v(well) v(vtrk)"]

    # the tracker's lag, at the heaviest load: VTRK against the drain current, both from the gate
    lines += [f"alter v_gate dc={first['gate']:.9g}", f"alter v_vout dc={first['vout']:.9g}",
              "alter @v_vin[acmag]=0", "alter @v_gate[acmag]=1", "ac dec 10 1 100meg",
              f"wrdata tracker_{tag}.dat v(vtrk) i(v_vout)"]
    lines.append(".endc")
    return "\n".join(lines)


RANGE_LOW_AT, RANGE_HIGH_AT, RANGE_END = 60e-6, 100e-6, 140e-6


def bias_deck(op, wires):
    """The bias block alone, RANGE going low and high again once bias-good is up."""
    vin = op["vin"]
    return "\n".join([
        f"v_vin vin 0 dc {vin:.9g}", "ibias 0 ibias 1u", "ribias ibias 0 100meg",
        f"vrange range 0 pwl(0 {vin:.9g} {RANGE_LOW_AT} {vin:.9g} {RANGE_LOW_AT + 10e-9} 0 {RANGE_HIGH_AT} 0 "
        f"{RANGE_HIGH_AT + 10e-9} {vin:.9g})",
        "xbias vin 0 ibias range vbn vbna act bgood bgoodb bias",
        f"cw_vbn vbn 0 {wires['vbn']:g}", f"cw_vbna vbna 0 {wires['vbna']:g}",
        "* one active leg's unit device, whose current stands for the active set's",
        "xleg leg vbna 0 0 sg13_lv_nmos w=1u l=2u", "vleg leg 0 0.6",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 10n {RANGE_END} uic", "wrdata bias_range.dat i(vleg)", ".endc"])


def range_taus(runner):
    """The time constants of the active legs' current when RANGE falls and rises."""
    data = runner.data("bias_range.dat")
    current = -data["i(vleg)"]
    fall = fit.step_tau(data["time"], current, RANGE_LOW_AT, RANGE_HIGH_AT)
    rise = fit.step_tau(data["time"], current, RANGE_HIGH_AT, RANGE_END)
    return fall, rise


# Parameters from the block runs

def pass_parameters(runner, op, temperature):
    ut = 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19
    y = {port: runner.data(f"pass_{port}.dat") for port in ("gate", "well", "vout", "vaux", "vin")}
    id0 = point(runner.data("pass_op.dat"), "i(v_vout)")
    gm = -at(y["gate"], "i(v_vout)", F_DC).real
    gmb = -at(y["well"], "i(v_vout)", F_DC).real
    gds = -at(y["vout"], "i(v_vout)", F_DC).real
    if not (id0 > 0 and gm > 0 and gmb > 0 and gds > 0):
        raise BenchError(f"pass device: Id {id0:g} A, gm {gm:g}, gmb {gmb:g}, gds {gds:g} S are not all positive")

    vsg0 = op["vin"] - op["gate"]
    vsd0 = op["vin"] - op["vout"]
    vfwd0 = op["vin"] - op["well"]
    sweep = runner.data("pass_vsg.dat")
    vsg1 = op["vin"] - fit.crossing(sweep["v-sweep"], sweep["i(v_vout)"], id0 / 20)
    vt, n, current_spec = fit.ekv_fit(vsg0, id0, gm, vsg1, id0 / 20, ut)

    drain = runner.data("pass_vsd.dat")
    vsd = op["vin"] - drain["v-sweep"]
    order = np.argsort(vsd)
    vsat, lam = fit.drain_fit(vsd[order], drain["i(v_vout)"][order], vsd0, id0, gds)
    eta = gmb / gm

    gate_total = -fit.capacitance(at(y["gate"], "i(v_gate)", F_CAP), F_CAP)
    c_gs = fit.capacitance(at(y["gate"], "i(v_vin)", F_CAP), F_CAP)
    c_gd = fit.capacitance(at(y["gate"], "i(v_vout)", F_CAP), F_CAP)
    c_gb = fit.capacitance(at(y["gate"], "i(v_well)", F_CAP), F_CAP)
    c_sb = fit.capacitance(at(y["well"], "i(v_vin)", F_CAP), F_CAP)
    c_db = fit.capacitance(at(y["well"], "i(v_vout)", F_CAP), F_CAP)
    iaux0 = -point(runner.data("pass_op.dat"), "i(v_vaux)")
    gaux = -at(y["vaux"], "i(v_vaux)", F_DC).real

    parameters = {
        "pass_is": current_spec * fit.drain_factor(vsd0, vsat, lam) ** -1,
        "pass_vt": vt + eta * vfwd0, "pass_n": n, "pass_eta": eta,
        "pass_vsat": vsat, "pass_lambda": lam,
        "c_gs": max(c_gs, 0), "c_gd": max(c_gd, 0), "c_gb": max(c_gb, 0),
        "c_sb": max(c_sb, 0), "c_db": max(c_db, 0),
        "iaux0": iaux0, "gaux": max(gaux, 0), "vout0": op["vout"],
    }
    figures = {"pass_id0": id0, "pass_gm": gm, "pass_gmb": gmb, "pass_gds": gds,
               "gate_rest": gate_total - max(c_gs, 0) - max(c_gd, 0) - max(c_gb, 0)}
    return parameters, figures


def norton(y, current, drive, output, what):
    """gm from the input, output conductance and the supply's transconductance at low frequency."""
    gm = at(y[drive], current, F_DC).real
    go = -at(y[output], current, F_DC).real
    gvin = at(y["vin"], current, F_DC).real
    if not (gm > 0 and go > 0):
        raise BenchError(f"{what}: gm {gm:g} S and go {go:g} S must be positive")
    return gm, go, gvin


def amplifier_parameters(runner, op, tag):
    y = {port: runner.data(f"ea_{tag}_{port}.dat") for port in ("fb", "eaout", "vout", "vin")}
    gm, go, gvin = norton(y, "i(v_eaout)", "fb", "eaout", f"error amplifier ({tag})")
    rest = point(runner.data(f"ea_{tag}_op.dat"), "i(v_eaout)")
    c_m, r_m = fit.miller(at(y["vout"], "i(v_eaout)", F_MILLER_LOW), F_MILLER_LOW,
                          at(y["vout"], "i(v_eaout)", F_MILLER_HIGH), F_MILLER_HIGH)
    own = -fit.capacitance(at(y["eaout"], "i(v_eaout)", F_CAP) + at(y["vout"], "i(v_eaout)", F_CAP), F_CAP)
    c_in = -fit.capacitance(at(y["fb"], "i(v_fb)", F_CAP), F_CAP)
    sweep = runner.data(f"ea_{tag}_sweep.dat")["i(v_eaout)"]
    source, sink = sweep[-1] - rest, rest - sweep[0]
    if not (source > 0 and sink > 0):
        raise BenchError(f"error amplifier ({tag}): output currents {source:g} and {-sink:g} A at FB +-0.1 V")
    source = fit.tanh_limit(gm, 0.1, source)
    sink = fit.tanh_limit(gm, 0.1, sink)
    return {
        f"gm_ea_{tag[0]}": gm, f"go_ea_{tag[0]}": go, f"gvin_ea_{tag[0]}": gvin,
        f"isrc_ea_{tag[0]}": source, f"isnk_ea_{tag[0]}": sink,
        f"vos_ea_{tag[0]}": op["fb"] - op["vref"] - rest / gm, f"ea0_{tag[0]}": op["eaout"],
    }, {"c_m": c_m, "r_m": r_m, "c_ea_own": own, "c_fb_ea": c_in}


def buffer_parameters(runner, op, tag):
    y = {port: runner.data(f"buf_{tag}_{port}.dat") for port in ("eaout", "gate", "vin")}
    gm, go, gvin = norton(y, "i(v_gate)", "eaout", "gate", f"gate buffer ({tag})")
    rest = point(runner.data(f"buf_{tag}_op.dat"), "i(v_gate)")
    pull = runner.data(f"buf_{tag}_pull.dat")["i(v_gate)"][0] - rest
    if not pull > 0:
        raise BenchError(f"gate buffer ({tag}): no pull-up current ({pull:g} A) with the gate 0.3 V down")
    own = -fit.capacitance(at(y["gate"], "i(v_gate)", F_CAP), F_CAP)
    c_in = -fit.capacitance(at(y["eaout"], "i(v_eaout)", F_CAP), F_CAP)
    return {
        f"gm_buf_{tag[0]}": gm, f"go_buf_{tag[0]}": go, f"gvin_buf_{tag[0]}": gvin,
        f"ipull_buf_{tag[0]}": pull, f"gate0_{tag[0]}": op["gate"],
    }, {"c_gate_own": own, "c_ea_buf": c_in}


def divider_parameters(runner):
    y = {port: runner.data(f"div_{port}.dat") for port in ("vout", "fb")}
    g_top = at(y["vout"], "i(v_fb)", F_DC).real
    g_total = -at(y["fb"], "i(v_fb)", F_DC).real
    if not (g_top > 0 and g_total > g_top):
        raise BenchError(f"divider: conductances {g_top:g} and {g_total:g} S do not make a divider")
    c_ff = fit.capacitance(at(y["vout"], "i(v_fb)", F_CAP), F_CAP)
    c_own = -fit.capacitance(at(y["fb"], "i(v_fb)", F_CAP), F_CAP) - c_ff
    return {"r_top": 1 / g_top, "r_bottom": 1 / (g_total - g_top), "c_ff": max(c_ff, 0)}, {"c_fb_div": c_own}


def well_parameters(runner, ops, tag):
    """K at each load and, from the heaviest load, the servo's corner and K's pole."""
    gains, corners, poles = [], [], []
    for op in ops:
        data = runner.data(f"well_{tag}_{op['label']}.dat")
        response = data["v(well)"]
        gain, corner, pole = fit.well_fit(data["frequency"], response)
        gains.append(gain)
        corners.append(corner)
        poles.append(pole)
    return gains, corners, poles


def tracker_lag(runner, tag):
    data = runner.data(f"tracker_{tag}.dat")
    ratio = np.abs(data["v(vtrk)"] / data["i(v_vout)"])
    corner = fit.crossing(data["frequency"], ratio / ratio[0], 1 / math.sqrt(2))
    return 1 / (2 * math.pi * corner)


def pass_current(op, parameters):
    return op["load"] + op["vout"] / (parameters["r_top"] + parameters["r_bottom"]) + parameters["iaux0"]


# The bench

def operating_points(runner, tag, loads):
    data = runner.data(f"op_{tag}.dat", falling=True)
    ops = []
    for load in loads:
        rows = np.nonzero(np.abs(data["v-sweep"] - load) < 1e-3 * load)[0]
        if rows.size != 1:
            raise BenchError(f"op_{tag}.dat: the sweep has no point at {label(load)}A")
        op = {name: float(data[name][rows[0]]) for name in OP_NETS if name in data}
        if len(op) != len(OP_NETS):
            raise BenchError(f"op_{tag}.dat: missing {sorted(set(OP_NETS) - set(op))}")
        op["load"] = load
        op["label"] = label(load)
        if abs(op["vout"] / VOUT_NOMINAL - 1) > 0.04:
            raise BenchError(f"transistors, {tag} at {label(load)}A: VOUT {op['vout']:.4f} V is not regulated")
        ops.append(op)
    return ops


def psrr_figures(data, points):
    try:
        return {name: psrr_db(data["frequency"], data["v(vin)"], data["v(vout)"], hz) for name, hz in points}
    except MeasureError as error:
        raise BenchError(str(error)) from None


def k_parameters(ops, gains, range_tag, parameters):
    """K's load curve over the range's three loads."""
    loads = [pass_current(op, parameters) for op in ops]
    k0, k1, k2 = fit.k_curve(loads, gains)
    r = range_tag[0]
    return {f"k0_{r}": k0, f"k1_{r}": k1, f"k2_{r}": k2, f"imin_{r}": min(loads), f"imax_{r}": max(loads)}


def simulate(runner, vdd, wires, well_diode):
    """The transistor runs, then each block at their operating points."""
    runner.run("transistors_active", transistor_deck(vdd, True, ACTIVE_LOADS))
    runner.run("transistors_sleep", transistor_deck(vdd, False, SLEEP_LOADS))
    active = operating_points(runner, "active", ACTIVE_LOADS)
    sleep = operating_points(runner, "sleep", SLEEP_LOADS)
    heavy, light = active[0], sleep[0]
    runner.run("pass", pass_deck(heavy, wires))
    runner.run("ea_active", amplifier_deck(heavy, "active"))
    runner.run("ea_sleep", amplifier_deck(light, "sleep"))
    runner.run("buf_active", buffer_deck(heavy, "active"))
    runner.run("buf_sleep", buffer_deck(light, "sleep"))
    runner.run("div", divider_deck(heavy))
    runner.run("bias", bias_deck(heavy, wires))
    runner.run("well_active", well_deck(active, "active", wires, well_diode))
    runner.run("well_sleep", well_deck(sleep, "sleep", wires, well_diode))


def derive(runner, temperature, wires):
    """The model's parameters from the runs in the folder."""
    active = operating_points(runner, "active", ACTIVE_LOADS)
    sleep = operating_points(runner, "sleep", SLEEP_LOADS)
    transistor = psrr_figures(runner.data("psrr_active.dat"), (("10hz", 10), ("100khz", 1e5), ("1mhz", 1e6)))
    transistor.update(psrr_figures(runner.data("psrr_sleep.dat"), (("sleep_10khz", 1e4),)))
    heavy, light = active[0], sleep[0]

    parameters, extra = pass_parameters(runner, heavy, temperature)
    amplifier_a, miller_a = amplifier_parameters(runner, heavy, "active")
    amplifier_s, miller_s = amplifier_parameters(runner, light, "sleep")
    buffer_a, buffer_extra = buffer_parameters(runner, heavy, "active")
    buffer_s, _ = buffer_parameters(runner, light, "sleep")
    divider, divider_extra = divider_parameters(runner)
    for part in (amplifier_a, amplifier_s, buffer_a, buffer_s, divider):
        parameters.update(part)
    parameters.update({
        "c_m": miller_a["c_m"], "r_m": miller_a["r_m"],
        "c_ea": max(miller_a["c_ea_own"], 0) + wires["eaout"],
        "c_ea_buf": max(buffer_extra["c_ea_buf"], 0),
        "c_gate": max(buffer_extra["c_gate_own"], 0) + max(extra["gate_rest"], 0) + wires["gate"],
        "c_fb": max(divider_extra["c_fb_div"], 0) + max(miller_a["c_fb_ea"], 0) + wires["fbd"],
        "vin0": heavy["vin"], "fb0": heavy["fb"], "well_drop": heavy["vin"] - heavy["well"],
    })

    gains_a, corners_a, poles_a = well_parameters(runner, active, "active")
    gains_s, corners_s, poles_s = well_parameters(runner, sleep, "sleep")
    parameters.update(k_parameters(active, gains_a, "active", parameters))
    parameters.update(k_parameters(sleep, gains_s, "sleep", parameters))
    parameters["tau_trk"] = tracker_lag(runner, "active")
    parameters["range_fall"], parameters["range_rise"] = range_taus(runner)
    parameters.update({"fc_a": corners_a[0], "fk_a": poles_a[0], "fc_s": corners_s[0], "fk_s": poles_s[0]})
    parameters["iq_a"] = max(heavy["isupply"] - pass_current(heavy, parameters), 0)
    parameters["iq_s"] = max(light["isupply"] - pass_current(light, parameters), 0)

    facts = {"active": active, "sleep": sleep, "transistor": transistor, "gains_a": gains_a,
             "gains_s": gains_s, "corner_a": corners_a[0], "pole_a": poles_a[0],
             "range_fall": parameters["range_fall"], "range_rise": parameters["range_rise"]}
    return parameters, facts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    options = parser.parse_args(argv)
    for name in ("folder", "header", "netlist", "vdd", "temp"):
        if getattr(options, name) is None:
            raise BenchError(f"no {name}: run under signoff or give --{name}")

    runner = Runner(options.folder, options.header, options.netlist)
    wires, well_diode = top_level()
    simulate(runner, options.vdd, wires, well_diode)
    parameters, facts = derive(runner, options.temp, wires)
    transistor = facts["transistor"]

    card = fit.model_card("armodel", "abidingrail_va", parameters)
    card += ".subckt abidingrail VIN VOUT VSS VREF RANGE\nn1 VIN VOUT VSS VREF RANGE armodel\n.ends abidingrail\n"
    (runner.folder / "model.spice").write_text(
        "* AbidingRail model parameters, written by abidingrail/model_bench.py from block runs at this corner\n"
        + card)

    # the model in the same surroundings
    runner.run("model_active", model_deck(options.vdd, True, ACTIVE_LOADS[0], card), cells=False)
    runner.run("model_sleep", model_deck(options.vdd, False, SLEEP_LOADS[0], card), cells=False)
    model = psrr_figures(runner.data("model_psrr_active.dat"), (("10hz", 10), ("100khz", 1e5), ("1mhz", 1e6)))
    model.update(psrr_figures(runner.data("model_psrr_sleep.dat"), (("sleep_10khz", 1e4),)))
    model_vout = point(runner.data("model_op_active.dat"), "vout_dc")
    for tag in ("active", "sleep"):
        vout = point(runner.data(f"model_op_{tag}.dat"), "vout_dc")
        if abs(vout / VOUT_NOMINAL - 1) > 0.04:
            raise BenchError(f"model, {tag}: VOUT {vout:.4f} V is not regulated, so its PSRR means nothing")

    print(f"psrr_100khz_error_db = {abs(model['100khz'] - transistor['100khz']):.4f}")
    for name in ("10hz", "100khz", "1mhz", "sleep_10khz"):
        print(f"model_psrr_{name}_db = {model[name]:.4f}")
        print(f"transistor_psrr_{name}_db = {transistor[name]:.4f}")
    print(f"model_vout_v = {model_vout:.6f}")
    print(f"transistor_vout_v = {facts['active'][0]['vout']:.6f}")
    for load, gain in zip(ACTIVE_LOADS, facts["gains_a"]):
        print(f"k_active_{label(load)} = {gain:.4f}")
    for load, gain in zip(SLEEP_LOADS, facts["gains_s"]):
        print(f"k_sleep_{label(load)} = {gain:.4f}")
    print(f"servo_corner_active_hz = {facts['corner_a']:.4g}")
    print(f"k_pole_active_hz = {facts['pole_a']:.4g}")
    print(f"range_fall_us = {facts['range_fall'] * 1e6:.4g}")
    print(f"range_rise_us = {facts['range_rise'] * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, DataError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
