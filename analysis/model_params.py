"""Model parameters from block simulations at the run's corner and sample."""
import math
import os
import pathlib
import random
import re
import subprocess


ROOT = pathlib.Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
MIM = "sky130_fd_pr__cap_mim_m3_1"
# Units on each bottom-plate net of one side: the binary groups 0, 1 and 2, the extra unit
# (group 6) and the upper elements u0 to u6, with the net and parameter names built from the keys
DAC_UNITS = {"0": 1, "1": 2, "2": 4, "6": 1, **{f"u{element}": 8 for element in range(7)}}
# The integrator cores and the nets that the level above joins to their OTA inputs and CMFB controls
CELLS = {"dac": "dac", "integrator1": "integrator1_core", "integrator2": "integrator2_core"}
JOINED = {"ap": "gp", "an": "gn", "cmi": "cmo"}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")
PROBE = re.compile(r"^\s*@c\.([\w.]+)\.c1\[capacitance\]\s*=\s*(\S+)\s*$", re.IGNORECASE)
# Auto-zero removes noise well below the conversion rate, so noise is integrated from it.
CONVERSION_RATE = 12.8e3 / 98

# The kit's older per-device model gives sigma(dC/C) = 0.028/sqrt(W L), the combined models
# 0.0047/sqrt(W L), both with W and L in um, for the 10 x 10 um unit.
OLDER_SIGMA = 0.028 / 10.0
OLDER_SEED_BASE = 1000

CAPACITOR_DECK = """* model parameters, capacitors
.include {header}
.include {netlist}
xdac {dac_ports} dac
xi1 {integrator1_ports} integrator1_core
xi2 {integrator2_ports} integrator2_core
.control
set num_threads=1
op
{probes}
.endc
.end
"""

# The first integrator in auto-zero, with its bias cell and the comparator beside it
# cm has no DC path through the SC CMFB, so 1 Gohm from a source that holds the output
# common mode at vcm stands in for it. The chopper stays straight. The offset capacitors
# hold v(storep) - v(gp) on each side, whose noise is read through the two unit-gain
# sources. The probe source on x2p reads the comparator's input capacitance in its
# fine-pass setting.
NOISE_DECK = """* model parameters, noise
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vvcm vcm 0 {{vcm}} ac 0
xbias vdd 0 ib ibspare bias
Vspare ibspare vdd 0
xota vdd 0 ib sp sn x1p x1n vcm vdd 0 vdd 0 0 vdd gp gn gp gn cm cm 0 vdd integrator1_core
Bcm cmfix 0 v=v(cm)+(v(x1p)+v(x1n))/2-v(vcm)
Rcm cmfix cm 1G
cloadp x1p 0 200f
cloadn x1n 0 200f
xcmp vdd 0 vcm vcm x2p vcm vdd 0 0 dec decb comparator
estoredp storedp 0 xota.storep gp 1
estoredn storedn 0 xota.storen gn 1
Vx2p x2p 0 {{vcm}} ac 1
.control
set num_threads=1
op
ac lin 1 10k 10k
let cin = -imag(i(vx2p))/(2*pi*10k)
print cin
noise v(storedp,storedn) vvcm dec 20 {start} 1g
setplot noise2
print onoise_total
.endc
.end
"""


class ParameterError(Exception):
    """A block simulation that failed or printed what the model can't use."""


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckts(text):
    """{name: (ports, body lines)} of every subcircuit in a netlist."""
    subckts, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            ports = [field for field in fields[2:] if "=" not in field]
            current = (fields[1], ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise ParameterError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    return subckts


def flatten(subckts, cell, path, nets):
    """Yield ("mim", path, top, bottom) and ("c", path, a, b, farads) below one instance."""
    ports, body = subckts[cell]
    if len(ports) != len(nets):
        raise ParameterError(f"{cell} has {len(ports)} ports, {len(nets)} given")
    mapping = dict(zip(ports, nets))

    def net(name):
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{path}.{name}")

    for line in body:
        fields = line.split()
        name = fields[0]
        if name.startswith("x"):
            plain = [field for field in fields[1:] if "=" not in field]
            model, nodes = plain[-1], plain[:-1]
            if model == MIM:
                yield ("mim", f"{path}.{name}", net(nodes[0]), net(nodes[1]))
            elif model in subckts:
                yield from flatten(subckts, model, f"{path}.{name}", [net(node) for node in nodes])
        elif name.startswith("c"):
            yield ("c", f"{path}.{name}", net(fields[1]), net(fields[2]), spice_number(fields[3]))


def spice_number(text):
    """A SPICE value with its scale suffix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", text.lower())
    if not match:
        raise ParameterError(f"unreadable value {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12, None: 1.0}[match[2]]
    return float(match[1]) * scale


def run_deck(folder, name, text):
    """Run one deck in its own folder and return its log, or raise."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    print(f"model_params: simulating {name}", flush=True)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    if done.returncode != 0 or "Error" in text or "error:" in text:
        raise ParameterError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    return text


def read_figures(log, names):
    """The last value printed under each name, all required."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                values[match[1]] = float(match[2])
            except ValueError as error:
                raise ParameterError(f"unreadable figure line {line!r}") from error
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ParameterError(f"figures {', '.join(missing)} not printed")
    return values


def bench_deck(name, header, netlist, flags=()):
    """A project deck with the run's models and cells in front of it, and control variables set."""
    text = (ROOT / "benches" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    control = "".join(f".control\nset {flag}\n.endc\n" for flag in flags)
    return f"{title}\n.include {header}\n.include {netlist}\n{control}{body}"


def dac_units(mims, side):
    """Units between one side's top plate and each of its bottom-plate nets, checked against DAC_UNITS.

    mims holds (cell, "mim", path, top, bottom) items of the flattened netlist.
    """
    top, bottom = ("tp", "xdac.bp") if side == "p" else ("tn", "xdac.bn")
    units = {name: sum(1 for item in mims if item[0] == "dac" and {item[3], item[4]} == {top, f"{bottom}{name}"})
             for name in DAC_UNITS}
    on_top = sum(1 for item in mims if item[0] == "dac" and top in (item[3], item[4]))
    if units != DAC_UNITS or on_top != sum(DAC_UNITS.values()):
        raise ParameterError(f"DAC {side} side has {units} units a net and {on_top} on its top plate, "
                             f"{DAC_UNITS} expected")
    return units


def capacitors(folder, header, netlist_path):
    """Unit and integrator capacitances with the run's mismatch draw, from the netlist."""
    subckts = read_subckts(pathlib.Path(netlist_path).read_text())
    for cell in CELLS.values():
        if cell not in subckts:
            raise ParameterError(f"the netlist has no {cell}")

    # Flatten each block onto its own port names
    elements = []
    for block, instance in (("dac", "xdac"), ("integrator1", "xi1"), ("integrator2", "xi2")):
        ports = subckts[CELLS[block]][0]
        nets = [JOINED.get(port, port) if block != "dac" else port for port in ports]
        elements += [(block,) + item for item in flatten(subckts, CELLS[block], instance, nets)]
    mims = [item for item in elements if item[1] == "mim"]

    # Read each capacitor's value after the mismatch draw
    probes = "\n".join(f"print @c.{item[2]}.c1[capacitance]" for item in mims)
    deck = CAPACITOR_DECK.format(
        header=header, netlist=netlist_path, probes=probes,
        dac_ports=" ".join("0" for _ in subckts["dac"][0]),
        integrator1_ports=" ".join("0" for _ in subckts[CELLS["integrator1"]][0]),
        integrator2_ports=" ".join("0" for _ in subckts[CELLS["integrator2"]][0]))
    log = run_deck(folder, "capacitors", deck)
    values = {}
    for line in log.splitlines():
        match = PROBE.match(line)
        if match:
            values[match[1]] = float(match[2])
    missing = [item[2] for item in mims if item[2] not in values]
    if missing:
        raise ParameterError(f"{len(missing)} capacitors not read, first {missing[0]}")

    # Sum capacitance by the pair of nets it joins
    pairs = []
    for item in elements:
        if item[1] == "mim":
            pairs.append((item[0], item[3], item[4], values[item[2]]))
        else:
            pairs.append((item[0], item[3], item[4], item[5]))

    def between(cell, first, second):
        return sum(value for owner, a, b, value in pairs if owner == cell and {a, b} == {first, second})

    def around(cell, node, exclude):
        return sum(value for owner, a, b, value in pairs
                   if owner == cell and node in (a, b) and not ({a, b} & exclude))

    parameters = {}
    for side, top, bottom in (("p", "tp", "xdac.bp"), ("n", "tn", "xdac.bn")):
        dac_units(mims, side)
        nets = {name: f"{bottom}{name}" for name in DAC_UNITS}
        for name, net in nets.items():
            parameters[f"dac_{side}_{name}"] = between("dac", top, net)
        parameters[f"dac_par_{side}"] = around("dac", top, set(nets.values()))

    for side in ("p", "n"):
        parameters[f"cint1_{side}"] = between("integrator1", f"s{side}", f"x1{side}")
        parameters[f"cint2_{side}"] = between("integrator2", f"g{side}", f"x2{side}")
        parameters[f"c2s_{side}"] = between("integrator2", f"xi2.t{side}", f"xi2.bs{side}")
        parameters[f"cfb_{side}"] = between("integrator2", f"xi2.t{side}", f"xi2.bf{side}")
        parameters[f"par2_{side}"] = (around("integrator2", f"g{side}", {f"x2{side}"})
                                      + around("integrator2", f"xi2.t{side}",
                                               {f"xi2.bs{side}", f"xi2.bf{side}"}))
    for name, value in parameters.items():
        if not value >= 0 or (not name.startswith(("dac_par", "par2")) and not value > 0):
            raise ParameterError(f"{name} is {value}")
    return parameters


def noise(folder, header, netlist, temperature, caps):
    """Noise terms from .noise and kT/C, all estimates."""
    log = run_deck(folder, "noise", NOISE_DECK.format(header=header, netlist=netlist,
                                                       start=CONVERSION_RATE))
    values = []
    for line in log.splitlines():
        match = re.match(r"^\s*(cin|onoise_total)\s*=\s*(\S+)\s*$", line)
        if match:
            values.append((match[1], float(match[2])))
    names = [name for name, _ in values]
    if names != ["cin", "onoise_total"]:
        raise ParameterError(f"noise deck printed {names}")
    input_capacitance, stored = (value for _, value in values)
    if not (input_capacitance > 0 and stored > 0):
        raise ParameterError(f"noise deck printed {values}")

    thermal = BOLTZMANN * (temperature + 273.15)
    dac_p = sum(caps[f"dac_p_{name}"] for name in DAC_UNITS)
    dac_n = sum(caps[f"dac_n_{name}"] for name in DAC_UNITS)
    # The OTA's noise is held once on the offset capacitors when auto-zero opens, and
    # sampled again onto the DAC at the end of every integrating phase.
    return {
        "autozero_noise": stored,
        "ota_noise": math.sqrt(thermal / dac_p + thermal / dac_n + stored ** 2),
        # kT/C of the comparator's input capacitance on both inputs
        "comparator_noise": math.sqrt(2 * thermal / input_capacitance),
        "comparator_input_f": input_capacitance,
    }


def derive(folder):
    """Run every block simulation and return the model's parameters."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    parameters = {
        "vrefp": float(os.environ["SIGNOFF_VREFP"]),
        "vrefn": float(os.environ["SIGNOFF_VREFN"]),
        "vcm": float(os.environ["SIGNOFF_VCM"]),
        "temperature": temperature,
    }

    # Capacitors of the DAC and both integrators
    caps = capacitors(folder, header, netlist)
    parameters.update(caps)

    # Gain and swing of both OTAs, the comparator's offsets
    # The chopper step is a figure of the drawn integrator's own row, not of the model
    ota1 = read_figures(run_deck(folder, "ota1", bench_deck("ota1", header, netlist, ["skip_chop_step"])),
                        ["gain_db", "swing_v", "residual_uv"])
    ota2 = read_figures(run_deck(folder, "ota2", bench_deck("ota2", header, netlist)), ["gain_db", "swing_v"])
    comparator = read_figures(run_deck(folder, "comparator", bench_deck("comparator", header, netlist)),
                              ["offset_mv", "offset_sar_mv"])
    parameters.update({
        "gain1": 10 ** (ota1["gain_db"] / 20),
        "swing1": ota1["swing_v"],
        "gain2": 10 ** (ota2["gain_db"] / 20),
        "swing2": ota2["swing_v"],
        # The bench prints the input at which dec rises, so the offset is its negative.
        "offset_fine": -comparator["offset_mv"] * 1e-3,
        "offset_sar": -comparator["offset_sar_mv"] * 1e-3,
    })

    # Noise terms
    terms = noise(folder, header, netlist, temperature, caps)
    parameters.update({name: terms[name] for name in ("autozero_noise", "ota_noise", "comparator_noise")})
    figures = {
        "ota1_gain_db": ota1["gain_db"], "ota2_gain_db": ota2["gain_db"],
        "ota1_swing_v": ota1["swing_v"], "ota2_swing_v": ota2["swing_v"],
        "comparator_offset_mv": comparator["offset_mv"],
        "comparator_input_ff": terms["comparator_input_f"] * 1e15,
        "autozero_noise_uv": terms["autozero_noise"] * 1e6,
        "cycle_noise_uv": terms["ota_noise"] * 1e6,
        "comparator_noise_uv": terms["comparator_noise"] * 1e6,
    }
    return parameters, figures


def write(path, parameters, seed):
    """The parameter file that the model reads."""
    lines = ["# narzoom model parameters, written by analysis/model_params.py from block simulations",
             f"# corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, sample seed {os.environ.get('SIGNOFF_SEED', 'none')}"]
    lines += [f"{name} {value:.9g}" for name, value in parameters.items()]
    lines.append(f"seed {seed}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def run_seed():
    """The run's mismatch seed, 1 outside a sample."""
    return int(os.environ.get("SIGNOFF_SEED", "1") or 1)


def prepare(folder):
    """Block simulations in folder/blocks and the parameter file folder/model.params."""
    folder = pathlib.Path(folder)
    parameters, figures = derive(folder / "blocks")
    path = folder / "model.params"
    write(path, parameters, run_seed())
    return path, parameters, figures


def older_seed(number):
    """The fixed seed of the older-model draw that goes with a run or record number."""
    return OLDER_SEED_BASE + number


def older_mim(parameters, seed):
    """Parameters with a draw of the older per-device mismatch model added to every DAC unit.

    Each unit draws its own error, and a group or element takes the sum of its units' errors.
    The run's own draw from the combined models, six times smaller, stays underneath.
    """
    draw = random.Random(seed)
    changed = dict(parameters)
    for side in ("p", "n"):
        names = [f"dac_{side}_{name}" for name in DAC_UNITS]
        unit = sum(parameters[name] for name in names) / sum(DAC_UNITS.values())
        for name, units in zip(names, DAC_UNITS.values()):
            spread = sum(draw.gauss(0.0, OLDER_SIGMA) for _ in range(units))
            changed[name] = parameters[name] + unit * spread
    return changed


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
