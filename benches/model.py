#!/usr/bin/env python3
"""Fits the amplifier model at one corner and compares it with the transistors."""

import dataclasses
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from iselna import model  # noqa: E402
from iselna.figures import report  # noqa: E402
from iselna.noise import NoiseError, fit_noise_parameters, noise_factor  # noqa: E402
from iselna.rawfile import RawFileError, read_raw  # noqa: E402
from iselna.sparams import SParameterError, network_from_raw  # noqa: E402

SWEEP = "lin 49 18G 30G"
SUPPLIES = (1.35, 1.5, 1.65)
NOISE_SWEEP = "lin 7 18G 30G"
CURRENT_STEPS = (0.6, 1.0, 1.4)  # of the amplifier's own emitter current
SOURCES = [(r, x) for r in (25, 50, 100) for x in (-40, 0, 40, 80)]  # ohm at 24 GHz
KIT_TERMINALS = {"cap_cmim": 2, "rppd": 3}

HEAD = """{title}
.include {header}
.include {netlist}
{body}
.option num_threads=1
.control
{control}
.endc
.end
"""

# WHOLE AMPLIFIER

AMPLIFIER_SP = """{top}
xdut rf_in rf_out vcc 0 iselna
vcc vcc 0 {vdd}
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50
"""

AMPLIFIER_SP_CONTROL = """op
echo bias $&i(l.xdut.xinductors.le) $&i(l.xdut.xinductors.lb) $&v(xdut.b) $&v(xdut.e) $&v(xdut.c) $&v(xdut.bias)
sp {sweep}
write amplifier_sp.raw
"""

AMPLIFIER_NOISE = """{top}
xdut rf_in rf_out vcc 0 iselna
vcc vcc 0 {vdd}
vs src 0 dc 0 ac 1
rs src rf_in 50 noisy=0
rl rf_out 0 50 noisy=0
"""

AMPLIFIER_NOISE_CONTROL = """noise v(rf_out) vs {sweep}
setplot noise1
write amplifier_noise.raw
"""

# MACRO
# iselna_core as in the amplifier, with rf_in, rf_out and bias held at their bias and at AC
# ground. The emitter current is set by a source in a first run; the second holds the same bias
# with voltage sources at b, e and c and drives each in turn.

MACRO = """xcore rf_in rf_out bias b e c vcc 0 0 iselna_core
vcc vcc 0 {vdd}
vin rf_in 0 0
vout rf_out 0 0
vbias bias 0 {vbias}
"""

MACRO_OP = MACRO + """vbase b 0 {vb}
vcollector c 0 {vc}
ibias e vneg {ie}
vneg vneg 0 -2
"""

MACRO_Y = MACRO + """vb b 0 dc {vb} ac 1
ve e 0 dc {ve} ac 0
vc c 0 dc {vc} ac 0
"""

MACRO_Y_CONTROL = """op
echo current $&i(ve)
ac {sweep}
write macro_y.raw i(vb) i(ve) i(vc)
set appendwrite
alter @vb[acmag] = 0
alter @ve[acmag] = 1
ac {sweep}
write macro_y.raw i(vb) i(ve) i(vc)
alter @ve[acmag] = 0
alter @vc[acmag] = 1
ac {sweep}
write macro_y.raw i(vb) i(ve) i(vc)
"""

MACRO_NOISE = MACRO + """vbase bb 0 {vb}
lchoke bb b 1u
vemitter e 0 {ve}
vcollector cc 0 {vc}
lload cc c 1u
cload c co 1
rload co 0 50 noisy=0
vsource s 0 dc 0 ac 1
rsource s s2 50 noisy=0
lsource s2 s3 1e-15
cseries s3 b 1
"""

# Each source is R in series with L, or with C for a negative reactance.
MACRO_NOISE_CONTROL = """op
{points}"""

NOISE_POINT = """alter rsource r={r}
alter lsource = {inductance}
alter cseries = {capacitance}
noise v(c) vsource {sweep}
setplot noise1
wrdata noise_{index}.txt inoise_spectrum
destroy all
"""

# BIAS FEED AND OUTPUT
# The macro driven at bias, then at rf_out, with b, e and c held. rf_in is left open through a
# large resistor, so Cin hangs unloaded and the feed is the mirror and the wiring alone.

FEED = """xcore rf_in rf_out bias b e c vcc 0 0 iselna_core
vcc vcc 0 {vdd}
rin rf_in 0 1g
vout rf_out 0 dc 0 ac 0
vbias bias 0 dc {vbias} ac 1
vb b 0 {vb}
ve e 0 {ve}
vc c 0 {vc}
"""

FEED_CONTROL = """ac {sweep}
write feed.raw i(vbias) i(vout)
set appendwrite
alter @vbias[acmag] = 0
alter @vout[acmag] = 1
ac {sweep}
write feed.raw i(vbias) i(vout)
"""

# INPUT ESD

ESD = """xesd rf_in vcc 0 iselna_esd
vcc vcc 0 {vdd}
vin rf_in 0 dc 0 ac 1
"""

# PASSIVE ELEMENTS
# Every kit capacitor and resistor of the model's load and match alone, one port each.

ELEMENTS_CONTROL = """ac {sweep}
write elements.raw {currents}
"""


class ModelBenchError(Exception):
    """A simulation of the model bench failed or printed too little."""


def run(folder, name, title, body, control):
    deck = HEAD.format(title=title, header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], body=body, control=control)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=900)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    failed = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or failed:
        raise ModelBenchError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return result.stdout


def echoed(stdout, key, count):
    rows = [line.split()[1:] for line in stdout.splitlines() if line.split()[:1] == [key]]
    if len(rows) != 1 or len(rows[0]) != count:
        raise ModelBenchError(f"expected one '{key}' line of {count} numbers")
    return [float(value) for value in rows[0]]


def file_subcircuit(name):
    """One subcircuit as written in circuits/NAME.sp, for the levels that no bench lists."""
    lines, inside = [], False
    for line in (ROOT / "circuits" / f"{name}.sp").read_text().splitlines():
        if line.lower().startswith(f".subckt {name} "):
            inside = True
        if inside:
            lines.append(line)
        if inside and line.lower().startswith(".ends"):
            return "\n".join(lines)
    raise ModelBenchError(f"circuits/{name}.sp holds no .subckt {name}")


# NETLIST

def subcircuit_ports(netlist):
    """Pins of every subcircuit that a netlist defines, by lower-case name."""
    text = re.sub(r"\n\+", " ", netlist)
    return {match.group(1).lower(): [word.lower() for word in match.group(2).split()
                                     if "=" not in word]
            for match in re.finditer(r"^[ \t]*\.subckt[ \t]+(\S+)([^\n]*)", text, re.I | re.M)}


def core_definition(netlist):
    """iselna_core's schematic when the netlist holds its blocks, or nothing when the netlist
    defines the macro itself."""
    schematic = file_subcircuit("iselna_core")
    pins = subcircuit_ports(schematic)["iselna_core"]
    defined = subcircuit_ports(netlist)
    if "iselna_core" in defined:
        if defined["iselna_core"] != pins:
            raise ModelBenchError(f"the netlist's iselna_core has pins {defined['iselna_core']}, "
                                  f"the schematic {pins}")
        return ""
    blocks = sorted({line[-1].lower() for line in
                     subcircuit_elements(schematic, "iselna_core").values()
                     if line[0].lower().startswith("x") and line[-1].lower().startswith("iselna_")})
    missing = [name for name in blocks if name not in defined]
    if missing:
        raise ModelBenchError("the netlist defines neither iselna_core nor all of its blocks "
                              f"(missing {', '.join(missing)})")
    return schematic


def with_top(core):
    """The top level, followed by the core's schematic where one is needed."""
    return "\n".join(text for text in (file_subcircuit("iselna"), core) if text)


def top_subcircuit(netlist):
    """The top level, and the core when the netlist holds only its blocks."""
    return with_top(core_definition(netlist))


def subcircuit_elements(netlist, name):
    """Instance lines of one subcircuit, continuations joined, by lower-case instance name."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise ModelBenchError(f"the netlist holds no subcircuit {name}")
    elements = {}
    for line in match.group(1).splitlines():
        line = line.split(";")[0].strip()
        if line and line[0] not in "*.":
            elements[line.split()[0].lower()] = line.split()
    return elements


def spice_number(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         text.lower())
    if not match:
        raise ModelBenchError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * units.get(match.group(2), 1.0)


# Model passives and the circuit elements that give them.
INDUCTORS = {"lb": ("iselna_inductors", "lb"), "le": ("iselna_inductors", "le"),
             "lc": ("iselna_inductors", "lc")}
CAPACITORS = {"cin": ("iselna_match", "xcin"), "c1": ("iselna_load", "xc1"),
              "c2": ("iselna_load", "xc2"), "c_decoupling": ("iselna_load", "xcdec")}
RESISTORS = {"r2": ("iselna_load", "xr2"), "r_shunt": ("iselna_load", "xrsh"),
             "r_damping": ("iselna_load", "xrc")}
# Wiring that the fits on the macro already carry: the devices' at b and c, the feed's at bias.
# The wiring at rf_out is measured on the macro as c_out.
WIRING = {"c_bias": 0.0, "c_base": 0.0, "c_collector": 0.0}
# The cascode's strap estimates, plain R and L in the top level; the return lies in series
# under the cell's ground.
STRAPS = {"r_base_strap": ["rbase"], "l_base_strap": ["lbase"], "r_emitter_strap": ["remitter"],
          "l_emitter_strap": ["lemitter"], "r_return": ["rreturn", "rjoin"],
          "l_return": ["lreturn", "ljoin"]}


def passive_values(folder, netlist):
    """Inductors from the netlist, kit capacitors and resistors from one AC run each.

    The match and the load are read from their schematics, since an extracted macro holds
    them flat under other names."""
    blocks = {name: subcircuit_elements(file_subcircuit(name), name)
              for name in ("iselna_match", "iselna_load")}
    blocks["iselna_inductors"] = subcircuit_elements(netlist, "iselna_inductors")
    values = dict(WIRING)
    top = subcircuit_elements(file_subcircuit("iselna"), "iselna")
    for role, elements in STRAPS.items():
        values[role] = 0.0
        for element in elements:
            line = top.get(element)
            if not line or len(line) < 4:
                raise ModelBenchError(f"the top level holds no strap element {element}")
            values[role] += spice_number(line[3])
    for role, (block, element) in INDUCTORS.items():
        line = blocks[block].get(element)
        if not line or len(line) < 4:
            raise ModelBenchError(f"{block} holds no inductor {element}")
        values[role] = spice_number(line[3])
    # the macro's c wire lies in series with Lc
    wire = top.get("lcwire")
    if not wire or len(wire) < 4:
        raise ModelBenchError("the top level holds no estimate lcwire of the macro's c wire")
    values["lc"] += spice_number(wire[3])

    kit = {**CAPACITORS, **RESISTORS}
    body, currents, models = [], [], []
    for index, (role, (block, element)) in enumerate(kit.items()):
        line = blocks[block].get(element)
        model_name = next((word for word in (line or []) if word in KIT_TERMINALS), None)
        if model_name is None:
            raise ModelBenchError(f"{block} holds no kit element {element}")
        models.append(model_name)
        nodes = [f"t{index}"] + ["0"] * (KIT_TERMINALS[model_name] - 1)
        parameters = line[line.index(model_name) + 1:]
        body.append(f"x{index} {' '.join(nodes)} {model_name} {' '.join(parameters)}")
        body.append(f"v{index} t{index} 0 dc 0.1 ac 1")
        currents.append(f"i(v{index})")
    control = "op\necho current " + " ".join(f"$&i(v{k})" for k in range(len(kit))) + "\n"
    control += ELEMENTS_CONTROL.format(sweep="lin 1 24G 24G", currents=" ".join(currents))
    stdout = run(folder, "elements", "passive elements", "\n".join(body), control)
    direct = echoed(stdout, "current", len(kit))
    plot = read_raw(folder / "elements.raw")[-1]
    omega = 2 * np.pi * 24e9
    for index, role in enumerate(kit):
        if role in RESISTORS:
            values[role] = -0.1 / direct[index]
        else:
            impedance = -1 / complex(plot[f"i(v{index})"][0])
            values[role] = -1 / (omega * impedance.imag)
            if models[index] == "cap_cmim":
                values[role + "_r"] = impedance.real
    return values


# LOAD ELEMENTS AT THE MACRO'S PINS
# In the model's own form, so that what is taken out of a measurement is exactly what the model
# adds back.

def collector_shunt(frequency, values):
    """xrc and C1 seen from c, with vcc and rf_out at AC ground."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / values["r_damping"] + model.series_capacitor(omega, values["c1"], values["c1_r"])


def output_shunt(frequency, values):
    """C1, C2 with R2, and the shunt resistor seen from rf_out, with c at AC ground."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return (model.series_capacitor(omega, values["c1"], values["c1_r"])
            + model.series_capacitor(omega, values["c2"], values["c2_r"] + values["r2"])
            + 1 / values["r_shunt"])


def without_shunt(y, shunt, port):
    """A multi-port Y with a shunt admittance at one port taken out."""
    y = np.array(y, dtype=complex)
    y[:, port, port] -= shunt
    return y


def shunt_capacitance(frequency, y):
    """Least-squares capacitance of a one-port admittance, its real part left aside."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    capacitance = float(np.sum(omega * np.imag(y)) / np.sum(omega ** 2))
    if not np.isfinite(capacitance) or capacitance < 0:
        raise ModelBenchError(f"the wiring at rf_out is not a capacitance ({capacitance:g} F)")
    return capacitance


# SIMULATIONS

def amplifier(folder, vdd, core):
    """Operating point, S-parameters and noise of the whole amplifier's transistors."""
    top = with_top(core)
    stdout = run(folder, "amplifier_sp", "whole amplifier, s-parameters",
                 AMPLIFIER_SP.format(top=top, vdd=vdd),
                 AMPLIFIER_SP_CONTROL.format(sweep=SWEEP))
    names = ("i_le", "i_lb", "vb", "ve", "vc", "vbias")
    bias = dict(zip(names, echoed(stdout, "bias", len(names))), vdd=vdd)
    run(folder, "amplifier_noise", "whole amplifier, noise",
        AMPLIFIER_NOISE.format(top=top, vdd=vdd), AMPLIFIER_NOISE_CONTROL.format(sweep=SWEEP))
    network = network_from_raw(folder / "amplifier_sp.raw")
    plots = [plot for plot in read_raw(folder / "amplifier_noise.raw")
             if plot.has("inoise_spectrum")]
    if len(plots) != 1:
        raise ModelBenchError("amplifier_noise.raw holds no single noise plot")
    frequency = np.real(plots[0]["frequency"])
    nf = 10 * np.log10(noise_factor(np.real(plots[0]["inoise_spectrum"])))
    return bias, network, frequency, nf


def macro_y(folder, core, vdd, bias, step):
    """Three-port Y (b, e, c) of the macro at a share of the amplifier's current."""
    name = f"macro_{vdd:.2f}_{step:.2f}"
    vc = vdd - (bias["vdd"] - bias["vc"])
    stdout = run(folder, name + "_op", "macro, emitter bias",
                 core + MACRO_OP.format(vdd=vdd, vbias=bias["vbias"], vb=bias["vb"], vc=vc,
                                        ie=step * bias["i_le"]),
                 "op\necho emitter $&v(e)\n")
    (ve,) = echoed(stdout, "emitter", 1)
    stdout = run(folder, name, "macro, three-port y",
                 core + MACRO_Y.format(vdd=vdd, vbias=bias["vbias"], vb=bias["vb"], ve=ve, vc=vc),
                 MACRO_Y_CONTROL.format(sweep=SWEEP))
    (current,) = echoed(stdout, "current", 1)
    plots = [plot for plot in read_raw(folder / "macro_y.raw") if plot.has("i(vb)")]
    (folder / "macro_y.raw").rename(folder / f"{name}.raw")
    if len(plots) != 3:
        raise ModelBenchError(f"{name}: expected three AC plots, found {len(plots)}")
    frequency = np.real(plots[0]["frequency"])
    y = np.empty((len(frequency), 3, 3), dtype=complex)
    for column, plot in enumerate(plots):
        for row, source in enumerate(("vb", "ve", "vc")):
            y[:, row, column] = -plot[f"i({source})"]
    return {"frequency": frequency, "y": y, "ie": current, "ve": ve}


def macro_noise(folder, core, vdd, bias, ve):
    """Noise parameters of the macro from b to c, emitter grounded, from 18 to 30 GHz."""
    omega = 2 * np.pi * 24e9
    elements, points = [], []
    for index, (resistance, reactance) in enumerate(SOURCES):
        inductance = max(reactance, 0) / omega + 1e-15
        capacitance = 1.0 if reactance >= 0 else -1 / (omega * reactance)
        elements.append((resistance, inductance, capacitance))
        points.append(NOISE_POINT.format(r=resistance, inductance=inductance,
                                         capacitance=capacitance, sweep=NOISE_SWEEP,
                                         index=index))
    run(folder, "macro_noise", "macro, noise parameters",
        core + MACRO_NOISE.format(vdd=vdd, vbias=bias["vbias"], vb=bias["vb"], ve=ve,
                                  vc=bias["vc"]),
        MACRO_NOISE_CONTROL.format(points="".join(points)))

    columns = []
    for index in range(len(SOURCES)):
        path = folder / f"noise_{index}.txt"
        if not path.exists():
            raise ModelBenchError(f"{path.name} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2 or not np.all(np.isfinite(data)):
            raise ModelBenchError(f"{path.name} is not two columns of numbers")
        columns.append(data)
    frequency = columns[0][:, 0]
    parameters = []
    for k, f in enumerate(frequency):
        omega_k = 2 * np.pi * f
        impedance = np.array([r + 1j * omega_k * l + 1 / (1j * omega_k * c)
                              for r, l, c in elements])
        vin = [column[k, 1] for column in columns]
        parameters.append(fit_noise_parameters(1 / impedance,
                                               noise_factor(vin, rs=impedance.real)))
    return frequency, parameters


def esd(folder, vdd):
    """Series C and R of the ESD block at rf_in, held at 0 V with vcc at the supply."""
    run(folder, "esd", "input ESD", ESD.format(vdd=vdd), "ac lin 1 24G 24G\nwrite esd.raw i(vin)\n")
    plots = [plot for plot in read_raw(folder / "esd.raw") if plot.has("i(vin)")]
    if len(plots) != 1:
        raise ModelBenchError("esd.raw holds no single AC plot")
    impedance = -1 / complex(plots[0]["i(vin)"][0])
    return {"c_esd": -1 / (2 * np.pi * 24e9 * impedance.imag), "r_esd": impedance.real}


def feed_and_output(folder, core, vdd, bias, ve):
    """Admittance of the macro at bias (the feed) and at rf_out, with b, e and c held."""
    run(folder, "feed", "macro, bias feed and output",
        core + FEED.format(vdd=vdd, vbias=bias["vbias"], vb=bias["vb"], ve=ve, vc=bias["vc"]),
        FEED_CONTROL.format(sweep=SWEEP))
    plots = [plot for plot in read_raw(folder / "feed.raw") if plot.has("i(vbias)")]
    if len(plots) != 2:
        raise ModelBenchError(f"feed.raw: expected two AC plots, found {len(plots)}")
    return (np.real(plots[0]["frequency"]), -plots[0]["i(vbias)"], -plots[1]["i(vout)"])


def fit(folder, vdd, temp, netlist):
    schematic = core_definition(netlist)
    core = schematic + "\n" if schematic else ""
    values = passive_values(folder, netlist)
    values.update(esd(folder, vdd))
    bias, network, noise_frequency, nf = amplifier(folder, vdd, schematic)
    ib = bias["i_lb"]

    # xrc and C1 come out of the measured Y, since the model's load network adds them back
    def devices(supply, step, start=None):
        block = macro_y(folder, core, supply, bias, step)
        y = without_shunt(block["y"], collector_shunt(block["frequency"], values), 2)
        share = block["ie"] / bias["i_le"]
        device, misfit = model.fit_cascode(block["frequency"], y, block["ie"] - ib * share,
                                           ib * share, temp, start)
        return device, misfit, block["ve"]

    middle, misfit, ve = devices(vdd, 1.0)
    noise_f, measured = macro_noise(folder, core, vdd, bias, ve)
    middle, noise_misfit = model.fit_noise(middle, noise_f, measured,
                                           load=collector_shunt(noise_f, values))
    by_current = [devices(vdd, step, middle)[0] if step != 1.0 else middle
                  for step in CURRENT_STEPS]
    by_supply = [(supply, devices(supply, 1.0, middle)[0] if supply != vdd else middle)
                 for supply in SUPPLIES]
    fitted = model.Fitted(temp=temp, vdd=vdd, by_current=by_current, by_supply=by_supply)

    # the load's own elements come out at rf_out, leaving the wiring
    feed_f, feed_y, output_y = feed_and_output(folder, core, vdd, bias, ve)
    g_feed, c_feed = model.fit_feed(feed_f, feed_y)
    values["c_out"] = shunt_capacitance(feed_f, output_y - output_shunt(feed_f, values))
    passives = model.Passives(g_feed=g_feed, c_feed=c_feed, **values)
    return fitted, passives, bias, network, noise_frequency, nf, misfit, noise_misfit


def model_errors(figures):
    """Model against transistors at 24 GHz, each as an absolute difference in dB."""
    return {f"{name}_err_db": abs(figures[f"{name}_model_db"] - figures[f"{name}_transistor_db"])
            for name in ("s21", "s11", "nf")}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    fitted, passives, bias, network, noise_frequency, nf, misfit, noise_misfit = fit(
        folder, vdd, temp, netlist)

    ic = bias["i_le"] - bias["i_lb"]
    device = fitted.device(ic, temp, vdd)
    frequency = network.f
    modelled, model_nf = model.amplifier(frequency, device, passives)
    at = int(np.argmin(np.abs(frequency - model.F_CENTRE)))
    noise_at = int(np.argmin(np.abs(noise_frequency - model.F_CENTRE)))
    if not (np.isclose(frequency[at], model.F_CENTRE, rtol=0, atol=1)
            and np.isclose(noise_frequency[noise_at], model.F_CENTRE, rtol=0, atol=1)):
        raise ModelBenchError("24 GHz is not a point of the sweeps")

    def db(network, row, column):
        return float(20 * np.log10(np.abs(network.s[at, row, column])))

    figures = {
        "s21_model_db": db(modelled, 1, 0),
        "s21_transistor_db": db(network, 1, 0),
        "s11_model_db": db(modelled, 0, 0),
        "s11_transistor_db": db(network, 0, 0),
        "nf_model_db": float(model_nf[at]),
        "nf_transistor_db": float(nf[noise_at]),
        "gm_ratio": device.gm_ratio,
        "fit_misfit_pct": 100 * misfit,
        "noise_misfit_pct": 100 * noise_misfit,
    }
    figures.update(model_errors(figures))
    low, high = fitted.span
    figures.update(ic_span_low_ma=1e3 * low, ic_span_high_ma=1e3 * high)
    spectra = {"frequency": frequency.tolist(),
               "s21_db": (20 * np.log10(np.abs(network.s[:, 1, 0]))).tolist(),
               "s11_db": (20 * np.log10(np.abs(network.s[:, 0, 0]))).tolist(),
               "nf_frequency": noise_frequency.tolist(), "nf_db": np.asarray(nf).tolist()}
    (folder / "model.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": temp, "ic": ic,
        "bias": bias, "fitted": fitted.to_json(), "passives": dataclasses.asdict(passives),
        "figures": figures, "transistors": spectra}, indent=1))
    sys.exit(report(figures))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ModelBenchError, model.ModelError, RawFileError, SParameterError,
            NoiseError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
