"""The compensation's pole-zero equations against the loop gain that ngspice gives."""

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deckgen  # noqa: E402
import tfit  # noqa: E402
import wrdata  # noqa: E402
from wrdata import MeasureError, WrDataError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "loop.sp")
CELLS = [os.path.join(ROOT, "cells", name + ".spice")
         for name in ("fa_bias", "fa_gm1", "fa_gm2", "fa_out", "flaramp")]
GM1_CELL = os.path.join(ROOT, "cells", "fa_gm1.spice")
GM2_CELL = os.path.join(ROOT, "cells", "fa_gm2.spice")
DECK = "polezero.sp"
LOG = "polezero.log"
REPLICAS = "replicas.spice"
TIAN = "tian.dat"

VOUT = 0.3  # the unity-gain buffer's output, V
RB_TEST_A = 10e-9  # 1 mV across Rb's replica
CAP_TEST_HZ = 1e6
SHUNT_OHM = 1e9  # DC path of the AC replicas' nodes; Im(1/v) leaves it out

# PSP's cgg, cdd and css are intrinsic and leave out the overlaps and junctions. An AC check on
# one device gives its gate's capacitance as cgg + cgsol + cgdol and its drain's as
# cdd + cjd + cgdol, each against all other terminals held.
GATE = ("cgg", "cgsol", "cgdol")
DRAIN = ("cdd", "cjd", "cgdol")
SOURCE = ("css", "cjs", "cgsol")

# DEVICES
# name: (instance below XDUT, kit device, PSP outputs read)
DEVICES = {
    "mi1": ("xgm1.xmi1", "pmos", ("gm", "gds")),
    "mi2": ("xgm1.xmi2", "pmos", ("gm", "gds")),
    "msl": ("xgm1.xmsl", "nmos", ("gds",)),
    "msr": ("xgm1.xmsr", "nmos", ("gds",)),
    "mcl": ("xgm1.xmcl", "nmos", ("gm", "gmb") + DRAIN),
    "mcr": ("xgm1.xmcr", "nmos", ("gm", "gmb") + DRAIN),
    "m7": ("xgm1.xm7", "pmos", ("gm", "gds") + GATE + DRAIN),
    "m8": ("xgm1.xm8", "pmos", ("gm", "gds") + GATE),
    "m7c": ("xgm1.xm7c", "pmos", ("gm", "gmb") + DRAIN + SOURCE),
    "m8c": ("xgm1.xm8c", "pmos", ("gm", "gmb") + DRAIN),
    "mbl": ("xgm1.xmbl", "nmos", ("gds",) + DRAIN),
    "mbr": ("xgm1.xmbr", "nmos", ("gds",) + DRAIN),
    "mp": ("xout.xmp", "pmos", ("gm",) + GATE),
    "mq": ("xgm2.xmq", "nmos", ("gm", "gmb") + GATE + DRAIN),
    "mqr": ("xgm2.xmqr", "nmos", ("gm", "gmb")),
    "ma": ("xgm2.xma", "pmos", ("gm", "gds") + GATE + DRAIN),
    "mb": ("xgm2.xmb", "pmos", ("gm",) + GATE + DRAIN),
    "mpf": ("xgm2.xmpf", "pmos", DRAIN),
    "m12": ("xgm2.xm12", "nmos", ("gm", "gds") + GATE + DRAIN),
    "ml": ("xout.xml", "nmos", ("gm",) + GATE),
}

# The loop deck's parameters that this bench holds; a row may set only cload.
FIXED_PARAMS = {"vout": VOUT, "rline": 0.0, "iload": 0.0}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE number such as 150p, 1.5n or 1e-9; MeasureError otherwise."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?\s*",
                         str(text), re.I)
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"not a finite number: {text!r}")
    return value


# EQUATIONS
# Transfer functions (1) and (2) of Z. Yan et al., "0.0045 mm2 15.8 uW three-stage amplifier
# driving 10x-wide (0.15-1.5 nF) capacitive loads with >50 degree phase margin" (Electronics
# Letters, 2015), written for the cells. The letter's Gmb is the gm of M7 and M8, each reaching
# its node through a cascode that passes the share gc/(gc + gds + gds') of its current.

def gmt_of(gm_mp, gm_q, gmb_q, gm_qr, gmb_qr, gm_a, gm_b, gm_12, gm_l):
    """V1 to OUT: MP, and MQ against MQR through MA:MB and M12:ML, in S.

    The second path has poles at V2 and A, above which GmT falls towards gm(MP), so at light
    load the local loop's crossing from GmT at DC lands high."""
    share = (gm_qr + gmb_qr) / (gm_q + gmb_q + gm_qr + gmb_qr)
    return gm_mp + gm_q * share * (gm_b / gm_a) * (gm_l / gm_12)


def equations(gm1, g7, g8, rb, cb, cx, cy, cp1, gmt, cload):
    """Cm in F, GBW, fz, fu and fp3 in Hz, and zeta, from the small-signal values (SI units).

    g7 and g8 are M7's and M8's transconductances as they reach Y and V1 (the letter's Gmb
    when they are equal)."""
    values = [gm1, g7, g8, rb, cb, cx, cy, cp1, gmt, cload]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
        raise MeasureError(f"the equations need positive finite values, got {values}")
    # Cm = (Gmb Rb - 1) Cb when G7 = G8. The pair takes OUT as AC ground, and M7C's pole at D7,
    # over 20 times above it at every corner, is printed as a note and left out.
    cm = g8 * (rb - 1 / g7) * cb
    if cm <= 0:
        raise MeasureError(f"Cm = {cm:.4g} F: Gmb*Rb = {g7 * rb:.4g} does not exceed 1")
    return {
        "cm": cm,
        "gbw": gm1 / cm / (2 * math.pi),
        "fz": (g7 + g8) / ((g8 * rb + 1) * cb) / (2 * math.pi),
        "fu": gmt * cm / (cp1 * cload) / (2 * math.pi),
        "fp3": math.sqrt(g7 / (rb * cx * cy)) / (2 * math.pi),
        "zeta": (cx + cy) / (2 * math.sqrt(g7 * rb * cx * cy)),
    }


# PASSIVES AND THEIR REPLICAS

def cell_passives(path, cell):
    """The rppd and cap_cmim instances of subcircuit CELL in PATH as [(name, model, nets,
    params text)], names and models in lower case, nets in upper case."""
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise WrDataError(f"{path}: can't read: {exc}") from None
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text)
    if not body:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    found = []
    for line in re.sub(r"\n\s*\+", " ", body.group(1)).split("\n"):
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((w for w in words[1:] if "=" not in w and w.lower() in ("rppd", "cap_cmim")),
                     None)
        if model is None:
            continue
        cut = [w.lower() for w in words].index(model.lower())
        found.append((words[0].lower(), model.lower(), {w.upper() for w in words[1:cut]},
                      " ".join(words[cut + 1:])))
    return found


def passives(path=GM1_CELL):
    """fa_gm1's rppd and cap_cmim instances as {role: [(name, params text)]}.

    Roles by the nets: rb the rppd from Y to X, cb the cap_cmim from X to OUT, cp1 those on
    V1. Anything else, or a role not found, is refused."""
    roles = {"rb": [], "cb": [], "cp1": []}
    for name, model, nets, params in cell_passives(path, "fa_gm1"):
        if model == "rppd" and {"X", "Y"} <= nets:
            roles["rb"].append((name, params))
        elif model == "cap_cmim" and nets == {"X", "OUT"}:
            roles["cb"].append((name, params))
        elif model == "cap_cmim" and "V1" in nets:
            roles["cp1"].append((name, params))
        else:
            raise MeasureError(f"{path}: {name} ({model} on {' '.join(sorted(nets))}) has no "
                               f"place in the equations")
    if len(roles["rb"]) != 1 or not roles["cb"] or not roles["cp1"]:
        raise MeasureError(f"{path}: expected one Rb and at least one Cb and one Cp1 plate, "
                           f"found {roles}")
    return roles


def v2_plates(path=GM2_CELL):
    """fa_gm2's cap_cmim instances from V2 to VSS (CV2) as [(name, params text)]; none is
    allowed, any other passive in fa_gm2 is refused."""
    plates = []
    for name, model, nets, params in cell_passives(path, "fa_gm2"):
        if model != "cap_cmim" or nets != {"V2", "VSS"}:
            raise MeasureError(f"{path}: {name} ({model} on {' '.join(sorted(nets))}) has no "
                               f"place in the equations")
        plates.append((name, params))
    return plates


def replica_netlist(roles):
    """Top-level replicas of the passives: Rb with a DC current, every instance with an AC one."""
    # The rppd moves by 2e-6 between 0 and 0.7 V against its substrate, so Rb's replica sits at
    # ground. A replica with both ends joined gives Rb's capacitance, half of it at each end.
    _, rb_params = roles["rb"][0]
    test = f"{RB_TEST_A:g}"
    lines = [
        f"IPZRB 0 pz_rb DC {test} PWL(0 {test} 1 {test})",
        f"XPZRB pz_rb 0 0 rppd {rb_params}",
        "IPZRBC 0 pz_rbc DC 0 AC 1",
        f"XPZRBC pz_rbc pz_rbc 0 rppd {rb_params}",
        f"RPZRBC pz_rbc 0 {SHUNT_OHM:g}",
    ]
    for role in ("cb", "cp1", "cv2"):
        for name, params in roles.get(role, []):
            node = f"pz_{name}"
            lines += [f"IPZ{name.upper()} 0 {node} DC 0 AC 1",
                      f"XPZ{name.upper()} {node} 0 cap_cmim {params}",
                      f"RPZ{name.upper()} {node} 0 {SHUNT_OHM:g}"]
    return "\n".join(lines) + "\n"


def cap_nodes(roles):
    return ["pz_rbc"] + [f"pz_{name}" for role in ("cb", "cp1", "cv2")
                         for name, _ in roles.get(role, [])]


# OPERATING-POINT READOUT

def device_reads():
    """(log name, ngspice expression) of every device output read."""
    reads = []
    for name, (path, kind, outputs) in DEVICES.items():
        for output in dict.fromkeys(outputs):
            reads.append((f"pz_{name}_{output}",
                          f"@n.xdut.{path}.nsg13_lv_{kind}[{output}]"))
    return reads


def after_op_lines(roles):
    """The .control lines run after the loop deck's op: devices, Rb's replica, then one AC point
    for the capacitor replicas, and back to the op's plot for the deck's own checks."""
    lines = []
    for name, expression in device_reads():
        lines += [f"let {name} = {expression}", f"print {name}"]
    lines += ["let pz_rb_v = @ipzrb[v]", "print pz_rb_v"]
    nodes = cap_nodes(roles)
    lines += ["set pz_op_plot = $curplot", "save " + " ".join(f"v({n})" for n in nodes),
              f"ac lin 1 {CAP_TEST_HZ:g} {CAP_TEST_HZ:g}"]
    for node in nodes:
        lines += [f"let {node}_c = imag(1/v({node}))/(2*pi*{CAP_TEST_HZ:g})", f"print {node}_c"]
    lines.append("setplot $pz_op_plot")
    return lines


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"no such vector|is not available|unable to find|undefined", re.I)
VALUE_LINE = re.compile(r"^\s*(pz_\w+)\s*=\s*(\S+)\s*$")


def read_log(path):
    """{name: value} of the pz_ lines of an ngspice log; refuses errors, repeats, non-numbers."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            text = handle.read()
    except OSError as exc:
        raise WrDataError(f"{path}: can't read: {exc}") from None
    errors = [line.strip() for line in text.split("\n") if ERROR_LINE.search(line)]
    if errors:
        raise MeasureError(f"{path}: ngspice reported: {errors[0][:200]}")
    values = {}
    for number, line in enumerate(text.split("\n"), start=1):
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, field = match.group(1).lower(), match.group(2)
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} printed twice")
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number: {field!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite: {field}")
        values[name] = value
    return values


def needed_names(roles):
    return ([name for name, _ in device_reads()] + ["pz_rb_v"]
            + [f"{node}_c" for node in cap_nodes(roles)])


def small_signal(values, roles):
    """The equations' small-signal values (SI units), and those of the notes, from the log."""
    missing = [name for name in needed_names(roles) if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)} in the operating-point record")

    def get(device, output):
        return values[f"pz_{device}_{output}"]

    def node(gates=(), drains=(), sources=()):
        return (sum(get(d, o) for d in gates for o in GATE)
                + sum(get(d, o) for d in drains for o in DRAIN)
                + sum(get(d, o) for d in sources for o in SOURCE))

    def share(cascode, *loads):
        """The part of a current that a cascode's source takes from its loads."""
        gc = get(cascode, "gm") + get(cascode, "gmb")
        return gc / (gc + sum(get(d, "gds") for d in loads))

    rb_c = values["pz_rbc_c"]
    cb = sum(values[f"pz_{name}_c"] for name, _ in roles["cb"])
    cp1_plates = sum(values[f"pz_{name}_c"] for name, _ in roles["cp1"])
    cv2_plates = sum(values[f"pz_{name}_c"] for name, _ in roles.get("cv2", []))
    ss = {
        "alpha_l": share("mcl", "mi1", "msl"),
        "alpha_r": share("mcr", "mi2", "msr"),
        "alpha_7": share("m7c", "m7", "mbl"),
        "alpha_8": share("m8c", "m8", "mbr"),
        "gm_i1": get("mi1", "gm"),
        "gm_i2": get("mi2", "gm"),
        "gm7": get("m7", "gm"),
        "gm8": get("m8", "gm"),
        "gm_mp": get("mp", "gm"),
        "rb": values["pz_rb_v"] / RB_TEST_A,
        "rb_c": rb_c,
        "cb": cb,
        "cx": cb + node(gates=["m7"]) + rb_c / 2,
        "cy": node(gates=["m8"], drains=["m7c", "mcl"]) + rb_c / 2,
        # MP's gate-drain part counts as to ground, since OUT moves by only Cp1/Cm of V1's swing
        "cp1": cp1_plates + node(gates=["mp", "mq"], drains=["mcr", "m8c"]),
        "cp1_plates": cp1_plates,
        "gmt": gmt_of(get("mp", "gm"), get("mq", "gm"), get("mq", "gmb"), get("mqr", "gm"),
                      get("mqr", "gmb"), get("ma", "gm"), get("mb", "gm"), get("m12", "gm"),
                      get("ml", "gm")),
        "c_d7": node(drains=["m7", "mbl"], sources=["m7c"]),
        "c_v2": node(gates=["m12", "ml"], drains=["m12", "mb", "mpf"]) + cv2_plates,
        "c_a": node(gates=["ma", "mb"], drains=["ma", "mq"]),
    }
    g_d7 = get("m7c", "gm") + get("m7c", "gmb") + get("m7", "gds") + get("mbl", "gds")
    ss["fp_d7"] = g_d7 / ss["c_d7"] / (2 * math.pi)
    ss["fp_v2"] = (get("m12", "gm") + get("m12", "gds")) / ss["c_v2"] / (2 * math.pi)
    ss["fp_a"] = (get("ma", "gm") + get("ma", "gds")) / ss["c_a"] / (2 * math.pi)
    ss["gm1"] = (ss["alpha_l"] * ss["gm_i1"] + ss["alpha_r"] * ss["gm_i2"]) / 2
    ss["g7"] = ss["alpha_7"] * ss["gm7"]
    ss["g8"] = ss["alpha_8"] * ss["gm8"]
    for key, value in ss.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"small-signal value {key} = {value!r} is not positive and finite")
    return ss


# LOOP GAIN AND COMPARISON

def fitted(tian_path):
    """GBW, fz, fu and fp3 in Hz and zeta fitted to the loop gain, and the fit's own values."""
    params = tfit.fit(*tfit.loop_gain(tian_path))
    tfit.check(params)
    found = {"gbw": params["a0"] * params["fpd_hz"], "fz": params["fz_hz"],
             "fu": params["fu_hz"], "fp3": params["fp3_hz"], "zeta": params["zeta_p3"]}
    for key, value in found.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the fit gave {key} = {value!r}")
    return found, params


def report(ss, eq, ng, params, cload):
    """The output lines: notes, then eq_, ng_ and ratio figures and the small-signal values."""
    lines = [
        f"# load {cload * 1e12:.4g} pF, output {VOUT:g} V",
        f"# gm of MI1, MI2 {ss['gm_i1'] * 1e6:.4g}, {ss['gm_i2'] * 1e6:.4g} uS through "
        f"MCL, MCR at {ss['alpha_l']:.4f}, {ss['alpha_r']:.4f}",
        f"# gm of M7, M8 {ss['gm7'] * 1e6:.4g}, {ss['gm8'] * 1e6:.4g} uS through M7C, M8C at "
        f"{ss['alpha_7']:.4f}, {ss['alpha_8']:.4f}",
        f"# Cx {ss['cx'] * 1e12:.4g} pF, Rb's own capacitance {ss['rb_c'] * 1e15:.4g} fF, "
        f"Cp1's plates {ss['cp1_plates'] * 1e12:.4g} pF, gm(MP) {ss['gm_mp'] * 1e6:.4g} uS of GmT",
        f"# poles left out: D7 (M7C's source) {ss['fp_d7'] / 1e6:.4g} MHz "
        f"({ss['fp_d7'] / eq['fp3']:.3g} x fp3), V2 (M12) {ss['fp_v2'] / 1e6:.4g} MHz, "
        f"A (MA) {ss['fp_a'] / 1e6:.4g} MHz",
        f"# with gm(MP) alone, as above V2's pole, fu would be "
        f"{eq['fu'] * ss['gm_mp'] / ss['gmt'] / 1e6:.4g} MHz",
        f"# fit: rms {params['rms_db']:.3g} dB, {params['rms_deg']:.3g} deg up to "
        f"{params['band_top_hz'] / 1e6:.4g} MHz",
    ]
    for key in ("gbw", "fz", "fu", "fp3"):
        lines.append(wrdata.figure(f"eq_{key}_mhz", eq[key] / 1e6))
    lines.append(wrdata.figure("eq_zeta", eq["zeta"]))
    for key in ("gbw", "fz", "fu", "fp3"):
        lines.append(wrdata.figure(f"ng_{key}_mhz", ng[key] / 1e6))
    lines.append(wrdata.figure("ng_zeta", ng["zeta"]))
    for key in ("gbw", "fz", "fu", "fp3", "zeta"):
        lines.append(wrdata.figure(f"{key}_ratio", eq[key] / ng[key]))
    lines += [
        wrdata.figure("gm1_us", ss["gm1"] * 1e6),
        wrdata.figure("gmb_us", ss["g7"] * 1e6),
        wrdata.figure("rb_kohm", ss["rb"] / 1e3),
        wrdata.figure("cb_pf", ss["cb"] * 1e12),
        wrdata.figure("cm_pf", eq["cm"] * 1e12),
        wrdata.figure("cp1_pf", ss["cp1"] * 1e12),
        wrdata.figure("cx_pf", ss["cx"] * 1e12),
        wrdata.figure("cy_pf", ss["cy"] * 1e12),
        wrdata.figure("gmt_us", ss["gmt"] * 1e6),
        wrdata.figure("fit_rms_db", params["rms_db"]),
        wrdata.figure("fit_rms_deg", params["rms_deg"]),
    ]
    return lines


def compare(op_log, tian_path, cload, roles):
    ss = small_signal(read_log(op_log), roles)
    eq = equations(ss["gm1"], ss["g7"], ss["g8"], ss["rb"], ss["cb"], ss["cx"], ss["cy"],
                   ss["cp1"], ss["gmt"], cload)
    ng, params = fitted(tian_path)
    return report(ss, eq, ng, params, cload)


# SIMULATION

def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set (run as signoff's command bench, or give --op "
                           f"and --tian)")
    return value


def simulate(folder, header, cload_text, roles):
    """Write and run the deck in folder; returns the log's path. Old outputs are removed first."""
    for name in (LOG, TIAN, DECK, REPLICAS):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(folder, REPLICAS), "w", encoding="ascii") as handle:
        handle.write(replica_netlist(roles))
    params = dict(FIXED_PARAMS, cload=cload_text)
    try:
        text = deckgen.make_deck(BENCH, header, CELLS + [os.path.join(folder, REPLICAS)],
                                 params, after_op=after_op_lines(roles))
    except deckgen.DeckError as exc:
        raise MeasureError(f"the loop deck can't be built: {exc}") from None
    with open(os.path.join(folder, DECK), "w", encoding="ascii") as handle:
        handle.write(text + "\n.end\n" if not re.search(r"(?im)^\.end\s*$", text) else text + "\n")
    log = os.path.join(folder, LOG)
    with open(log, "w", encoding="ascii") as handle:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {log}")
    read_log(log)
    if not os.path.isfile(os.path.join(folder, TIAN)):
        with open(log, encoding="ascii", errors="replace") as handle:
            said = [line.strip() for line in handle if line.startswith("# ")]
        raise MeasureError(f"ngspice wrote no {TIAN}: {' '.join(said) or 'no note'}; see {log}")
    return log


def check_conditions():
    """Refuse a row's condition that the bench does not apply."""
    for name, value in FIXED_PARAMS.items():
        given = os.environ.get(f"SIGNOFF_{name.upper()}")
        if given is not None and spice_number(given) != value:
            raise MeasureError(f"SIGNOFF_{name.upper()} = {given}: this bench runs at "
                               f"{name} = {value:g} only")


def measure(argv):
    parser = argparse.ArgumentParser(
        description=__doc__ + " As signoff's command bench it simulates the schematic in "
        "$SIGNOFF_DIR, and with --op, --tian and --cload it reads a record and runs nothing.")
    parser.add_argument("--op", help="an ngspice log with the pz_ values (runs nothing)")
    parser.add_argument("--tian", help="the loop gain's Tian-probe data file, with --op")
    parser.add_argument("--cload", help="the load, with --op (e.g. 150p)")
    parser.add_argument("--cell", default=GM1_CELL,
                        help="fa_gm1's file, whose passives the record holds (default: the cell)")
    args = parser.parse_args(argv)
    roles = passives(args.cell)
    if args.op or args.tian or args.cload:
        if not (args.op and args.tian and args.cload):
            raise MeasureError("--op, --tian and --cload go together")
        for path in (args.op, args.tian):
            if not os.path.isfile(path):
                raise WrDataError(f"{path}: no such file")
        return compare(args.op, args.tian, spice_number(args.cload), roles)
    folder = environment_value("SIGNOFF_DIR")
    header = environment_value("SIGNOFF_HEADER")
    cload_text = environment_value("SIGNOFF_CLOAD")
    cload = spice_number(cload_text)
    roles["cv2"] = v2_plates()
    check_conditions()
    log = simulate(folder, header, cload_text, roles)
    return compare(log, os.path.join(folder, TIAN), cload, roles)


if __name__ == "__main__":
    sys.exit(wrdata.main(measure))
