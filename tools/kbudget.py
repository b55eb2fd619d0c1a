"""K budget by matched group."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from tools import model, revision

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches" / "kbudget" / "harness.sp"
CELLS = ("ptat", "ktrim", "refbuf")
OUTPUT = "vref"
KELVIN = 273.15
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TEMPERATURES = (0, 27, 70)
SAMPLES = 30
CAPACITORS = {"sky130_fd_pr__cap_mim_m3_1"}
MOSFETS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__pfet_01v8_lvt"}
RESISTOR = "sky130_fd_pr__res_high_po"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
RATIO_GROUP = "r1_r2"

# A share falls as 1/T when its exponent over 0 to 70 C is nearer 1 than 0.
ONE_OVER_T_EXPONENT = 0.5

# matched groups: key, name, cell, instances
GROUPS = [
    ("mirror_diode", "core mirror diode device", "ptat", r"xp2[a-z]?"),
    ("other_branch", "other core branch", "ptat", r"xp1[a-z]?"),
    ("vptat_leg", "VPTAT output leg", "ptat", r"xp3[a-z]?"),
    ("mirror_degeneration", "mirror degeneration", "ptat", r"xrd[1-3][a-z]"),
    ("mirror_cascodes", "mirror cascodes", "ptat", r"xpc[123][a-z]?"),
    ("bias_legs", "bias output legs", "ptat", r"xpc?[4-7][a-z]?|xrd[4-7][a-z]"),
    ("nfet_pair", "nfet pair", "ptat", r"xn[12][a-z]?"),
    ("nfet_cascodes", "nfet cascodes", "ptat", r"xnc[12][a-z]?"),
    ("pnps", "pnps", "ptat", r"xq\d+"),
    (RATIO_GROUP, "R1:R2", "ptat", r"xr1\w*"),
    (RATIO_GROUP, "R1:R2", "ktrim", r"x(fine|base|seg)\w*"),
    ("trim_switches", "trim switches", "ktrim", r"xk\d(short|n|p)|xtap\d"),
    ("cascode_strings", "cascode bias strings", "ptat", r"xr[np]\d+"),
    ("startup", "start-up", "ptat", r"xstart\w*|xsense"),
    ("refbuf_pair", "refbuf pair", "refbuf", r"xpi[np]"),
    ("refbuf_pair_cascodes", "refbuf pair cascodes", "refbuf", r"xpc(in|out)"),
    ("refbuf_mirror", "refbuf mirror", "refbuf", r"xn[lo]"),
    ("refbuf_mirror_cascodes", "refbuf mirror cascodes", "refbuf", r"xnc(in|out)"),
    ("refbuf_bias", "refbuf bias", "refbuf", r"xn[bm]|xp[bt]|xrcas"),
    ("refbuf_well", "refbuf well supply", "refbuf", r"xrwell\d+|xwell(start|sense)|xstartpull|xrearm\w*"),
]
GROUP_NAMES = {key: name for key, name, _, _ in GROUPS}  # a group may span cells, so it is listed once
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
RECORD = re.compile(r"^(nominal|change)\s+(.*)$")
FIELD = re.compile(r"(\w+)=(\S+)")
NODE = re.compile(r"^([\w.]+) = (\S+)$")
K_RANGE = (5, 20)


@dataclass
class Device:
    cell: str
    name: str
    model: str
    nodes: list
    params: dict
    group: str


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"garbled {what}: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not a number: {text!r}")
    return value


# kit mismatch constants

def model_files(header_text):
    """The kit's global, fet, bjt and resistor model files that the run's header includes."""
    found = {}
    for line in header_text.splitlines():
        match = re.match(r"^\.include\s+(\S+/models_(global|fet|bjt|resistors)\.spice)\s*$", line.strip())
        if match:
            found[match[2]] = Path(match[1])
    missing = [kind for kind in ("global", "fet", "bjt", "resistors") if kind not in found]
    if missing:
        raise ValueError(f"the header includes no models_{missing[0]}.spice")
    return found


def global_constant(text, name):
    """One sw_mm constant of the kit's global parameters."""
    values = re.findall(rf"^\+?\s*{re.escape(name)}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"the kit's global parameters hold {len(values)} values of {name}, not 1")
    return number(values[0], name)


def subcircuit_text(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"the kit holds no subcircuit {name}")
    return match[0]


def vth_factor(fet_text, model):
    """The kit's geometry factor on the threshold mismatch of one MOS model, as a function of w and l.

    nfet_01v8 puts its mismatch term inside swx_vth, which delvto scales by a factor of the geometry; the other
    models add the term to delvto directly.
    """
    block = subcircuit_text(fet_text, model)
    delvto = re.search(r"^\+\s*delvto\s*=\s*\{(.*)\}\s*$", block, re.MULTILINE)
    if not delvto:
        raise ValueError(f"the kit's {model} has no delvto")
    term = f"sw_mm_vth0_{model}*"
    if term in delvto[1]:
        return lambda w, l: 1.0
    scaled = re.fullmatch(r"swx_vth\*([0-9.lw*/+()\-]+)", delvto[1].replace(" ", ""))
    swx = re.search(r"swx_vth\s*=\s*\{(.*)\}", block)
    if not scaled or not swx or term not in swx[1]:
        raise ValueError(f"the kit's {model} applies its threshold mismatch in an unknown way")
    expression = scaled[1]
    return lambda w, l: eval(expression, {"__builtins__": {}}, {"w": w, "l": l})


def constants(header_text):
    """Mismatch constants of every device kind in the budget."""
    files = model_files(header_text)
    global_text = files["global"].read_text()
    fet_text = files["fet"].read_text()
    bjt_text = files["bjt"].read_text()
    found = {"vth": {}, "vth_factor": {}}
    for model in sorted(MOSFETS):
        found["vth"][model] = global_constant(global_text, f"sw_mm_vth0_{model}")
        found["vth_factor"][model] = vth_factor(fet_text, model)
    found["res_body"] = global_constant(global_text, f"sw_mm_{RESISTOR}")
    found["res_head"] = global_constant(global_text, "sw_mm_sky130_fd_pr__res_generic_po_head")

    # the pnp scales the small device's constants by its own coefficients
    block = subcircuit_text(bjt_text, PNP)
    for part in ("is", "bf"):
        match = re.search(rf"mm_{part}\s*=\s*\{{([0-9.]+)\*(sw_mm_\w+_{part})\*", block)
        if not match:
            raise ValueError(f"the kit's {PNP} has no mm_{part} of the expected form")
        found[f"pnp_{part}"] = number(match[1], f"mm_{part} coefficient") * global_constant(global_text, match[2])
    return found


def vth_sigma(device, kit):
    """Threshold sigma in volts: the kit's constant over the root of the instance's area in um2."""
    width, length = float(device.params["w"]), float(device.params["l"])
    multiplier = float(device.params.get("mult", 1))
    factor = kit["vth_factor"][device.model](width, length)
    return factor * kit["vth"][device.model] / math.sqrt(width * length * multiplier)


def resistor_sigmas(device, kit):
    """Relative sigma of the body and of the head of one res_high_po unit."""
    width, length = float(device.params["w"]), float(device.params["l"])
    return kit["res_body"] / math.sqrt(width * length), kit["res_head"] / math.sqrt(width)


# netlist

def subcircuits(text):
    """Ports and lines of each subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            found[current] = {"ports": words[2:], "lines": []}
        elif words and words[0].lower() == ".ends":
            current = None
        elif current:
            found[current]["lines"].append(line)
    return found


def group_of(cell, name):
    matches = [key for key, _, group_cell, pattern in GROUPS if group_cell == cell and re.fullmatch(pattern, name)]
    if len(matches) != 1:
        raise ValueError(f"{cell} {name} falls in {len(matches)} budget groups, not 1")
    return matches[0]


def devices(text, cells=CELLS):
    """Every device of the cells that can carry mismatch into K, with its group."""
    circuits = subcircuits(text)
    found = []
    for cell in cells:
        if cell not in circuits:
            raise ValueError(f"the netlist holds no subcircuit {cell}")
        for line in circuits[cell]["lines"]:
            words = line.split()
            if not words or words[0].startswith("*") or not words[0].lower().startswith("x"):
                continue
            model_at = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            if model_at is None:
                raise ValueError(f"{cell} {words[0]} instantiates no kit device")
            model = words[model_at]
            if model in CAPACITORS:
                continue
            nodes, params = words[1:model_at], dict(word.split("=", 1) for word in words[model_at + 1:])
            expected = 4 if model in MOSFETS else 3 if model in (RESISTOR, PNP) else None
            if expected is None:
                raise ValueError(f"{cell} {words[0]} is a {model}, which the budget does not know")
            if len(nodes) != expected:
                raise ValueError(f"{cell} {words[0]} has {len(nodes)} nodes, not {expected}")
            found.append(Device(cell, words[0].lower(), model, nodes, params, group_of(cell, words[0].lower())))
    return found


def device_line(device, nodes):
    words = [device.name, *nodes, device.model] + [f"{name}={value}" for name, value in device.params.items()]
    return " ".join(words)


def perturbed_lines(device):
    """The device with its perturbation source and meters.

    A MOS gets a series source on its gate, a resistor a series source and a meter at its two ends, and a pnp a
    meter in its emitter and its collector and a current source beside its emitter.
    """
    name = device.name
    if device.model in MOSFETS:
        drain, gate, source, body = device.nodes
        return [device_line(device, [drain, f"kb_{name}", source, body]), f"vkb_{name} kb_{name} {gate} dc 0"]
    if device.model == RESISTOR:
        first, second, body = device.nodes
        return [device_line(device, [f"kb_{name}", f"kbo_{name}", body]), f"vkb_{name} {first} kb_{name} dc 0",
                f"vkbo_{name} kbo_{name} {second} dc 0"]
    collector, base, emitter = device.nodes
    return [device_line(device, [f"kbc_{name}", base, f"kbe_{name}"]), f"vkbc_{name} kbc_{name} {collector} dc 0",
            f"vkb_{name} {emitter} kbe_{name} dc 0", f"ikb_{name} {emitter} {base} dc 0"]


def perturbed_netlist(text, cells=CELLS):
    """A copy of the cells with every budget device perturbable, for the run folder alone."""
    circuits = subcircuits(text)
    budget = {(device.cell, device.name): device for device in devices(text, cells)}
    out = ["* cells of the K budget, with perturbation sources"]
    for cell in cells:
        out.append(f".subckt {cell} {' '.join(circuits[cell]['ports'])}")
        for line in circuits[cell]["lines"]:
            words = line.split()
            device = budget.get((cell, words[0].lower())) if words else None
            out.extend(perturbed_lines(device) if device else [line])
        out.append(f".ends {cell}")
    others = [name for name in circuits if name not in cells]
    if others:
        raise ValueError(f"the netlist holds subcircuits outside the budget: {', '.join(others)}")
    return "\n".join(out) + "\n", list(budget.values())


def harness_instances(text, cells=CELLS):
    """The one instance name of each cell in the harness."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in cells:
            if words[-1] in found:
                raise ValueError(f"the harness instantiates {words[-1]} twice")
            found[words[-1]] = words[0].lower()
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise ValueError(f"the harness instantiates no {missing[0]}")
    return found


# decks

def source_path(device, instance):
    kind = "i" if device.model == PNP else "v"
    return f"{kind}.{instance}.{kind}kb_{device.name}"


def nominal_control(budget, instances):
    """Print the nominal output and what each sigma needs."""
    lines = [".control", "op", "print all", f"echo \"nominal name=output value=$&v({OUTPUT})\""]
    for device in budget:
        path = instances[device.cell]
        if device.model == RESISTOR:
            head = f"v({path}.kb_{device.name}) - v({path}.{device.name}.rb)"
            body = f"v({path}.{device.name}.rb) - v({path}.kbo_{device.name})"
            lines += [f"let head = {head}", f"let body = {body}",
                      f"echo \"nominal name={device.cell}.{device.name} head=$&head body=$&body\""]
        elif device.model == PNP:
            lines += [f"let emitter = i(v.{path}.vkb_{device.name})", f"let collector = i(v.{path}.vkbc_{device.name})",
                      f"echo \"nominal name={device.cell}.{device.name} emitter=$&emitter collector=$&collector\""]
    return lines + [".endc", ".end"]


def change_control(budget, instances, sigmas):
    """Move each device by plus and minus its sigma and print half the change of the output."""
    # Vectors made before the first analysis stay in the constant plot, which every later plot sees.
    lines = [".control", "let plus = vector(2)", "let minus = vector(2)"]
    for device in budget:
        source, sigma = source_path(device, instances[device.cell]), sigmas[device.cell, device.name]
        lines += [f"alter {source} dc = {sigma:.6e}", "op", f"let plus[0] = v({OUTPUT})",
                  f"alter {source} dc = {-sigma:.6e}", "op", f"let minus[0] = v({OUTPUT})",
                  f"alter {source} dc = 0", "let half = (plus[0] - minus[0])/2", "let high = plus[0]",
                  "let low = minus[0]",
                  f"echo \"change name={device.cell}.{device.name} half=$&half plus=$&high minus=$&low\"",
                  "destroy all"]
    return lines + ["op", f"echo \"nominal name=output value=$&v({OUTPUT})\"", ".endc", ".end"]


def records(text, kind):
    """Each echoed record of one kind by name, as a dict of floats."""
    found = {}
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if not match or match[1] != kind:
            continue
        fields = dict(FIELD.findall(match[2]))
        if "name" not in fields:
            raise ValueError(f"a {kind} record without a name: {line.strip()!r}")
        name = fields.pop("name")
        found[name] = {field: number(value, f"{kind} {name} {field}") for field, value in fields.items()}
    return found


def node_voltages(text):
    """Every node voltage that the nominal run printed, for the nodesets of the perturbed runs."""
    found = {}
    for line in text.splitlines():
        match = NODE.match(line.strip())
        if match and "#" not in match[1]:
            found[match[1]] = number(match[2], f"voltage of {match[1]}")
    if OUTPUT not in found:
        raise ValueError("the nominal run printed no node voltages")
    return found


def nodesets(voltages):
    """Nodesets at the nominal operating point, since the core also has a state with no current."""
    return [f".nodeset v({node})={value:.7e}" for node, value in voltages.items()]


def sigmas_of(budget, nominal, kit):
    """Sigma of each perturbation source: volts on a gate or in a resistor, amperes beside a pnp emitter."""
    found = {}
    for device in budget:
        key = f"{device.cell}.{device.name}"
        if device.model in MOSFETS:
            found[device.cell, device.name] = vth_sigma(device, kit)
            continue
        if key not in nominal:
            raise ValueError(f"the nominal run printed nothing for {key}")
        record = nominal[key]
        if device.model == RESISTOR:
            body_sigma, head_sigma = resistor_sigmas(device, kit)
            found[device.cell, device.name] = math.hypot(record["body"] * body_sigma, record["head"] * head_sigma)
        else:
            # Take the IS term on the whole emitter current, which overstates it by the recombination share of
            # about 1 %. BF scales the whole base current, recombination included.
            emitter, base = abs(record["emitter"]), abs(record["emitter"]) - abs(record["collector"])
            found[device.cell, device.name] = math.hypot(kit["pnp_is"] * emitter, kit["pnp_bf"] * base)
    return found


def shares(budget, changes, output):
    """Each device's share of K's sigma in percent: half the output change over plus and minus one sigma."""
    if not output > 0:
        raise ValueError(f"the nominal output is {output:g} V")
    found = {}
    for device in budget:
        key = f"{device.cell}.{device.name}"
        if key not in changes:
            raise ValueError(f"the perturbation run printed nothing for {key}")
        record = changes[key]
        for side in ("plus", "minus"):
            if abs(record[side] / output - 1) > 0.05:
                raise ValueError(f"{key} moved the output to {record[side]:g} V, so an operating point failed")
        found[key] = 100 * abs(record["half"]) / output
    return found


def check_started(output, temp_c):
    """Refuse an operating point whose VREF / VT is far from K, a core that did not start."""
    ratio = output / (BOLTZMANN * (temp_c + KELVIN) / CHARGE)
    if not K_RANGE[0] < ratio < K_RANGE[1]:
        raise ValueError(f"VREF / VT is {ratio:.3g} at the nominal operating point, so the core did not start")


def root_square(values):
    return math.sqrt(sum(value * value for value in values))


def group_shares(budget, device_shares):
    """Root-square sum of the device shares within each group, every group listed."""
    found = {key: [] for key in GROUP_NAMES}
    for device in budget:
        found[device.group].append(device_shares[f"{device.cell}.{device.name}"])
    return {key: root_square(values) for key, values in found.items()}


def run_ngspice(deck):
    folder = deck.parent
    (folder / ".spiceinit").write_text(model.SPICEINIT)
    print(f"running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error|singular matrix|iteration limit reached|Timestep too small",
                                           log, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"{deck.name} failed, see {folder / (deck.stem + '.log')}")
    return log


def deck(folder, name, header, control, starts=()):
    harness = HARNESS.read_text()
    text = (f"* K budget, {name}\n.include {header}\n.include kbudget_cells.spice\n"
            ".option reltol=1e-8 vntol=1e-10 abstol=1e-16\n" + harness + "\n" + "".join(f"{line}\n" for line in starts)
            + "\n".join(control) + "\n")
    path = Path(folder) / f"kbudget_{name}.sp"
    path.write_text(text)
    return path


def bench():
    """The command bench at one corner and temperature: every group's share of K's sigma."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    temp_c = number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    kit = constants(header.read_text())
    cells, budget = perturbed_netlist(netlist.read_text())
    (folder / "kbudget_cells.spice").write_text(cells)
    instances = harness_instances(HARNESS.read_text())
    print(f"budget of {len(budget)} devices at {temp_c:g} C", flush=True)

    log = run_ngspice(deck(folder, "nominal", header, nominal_control(budget, instances)))
    nominal, voltages = records(log, "nominal"), node_voltages(log)
    output = nominal["output"]["value"]
    check_started(output, temp_c)
    sigmas = sigmas_of(budget, nominal, kit)
    log = run_ngspice(deck(folder, "changes", header, change_control(budget, instances, sigmas), nodesets(voltages)))
    changes = records(log, "change")
    if abs(records(log, "nominal")["output"]["value"] / output - 1) > 1e-6:
        raise ValueError("the output did not return to its nominal value after the perturbations")
    device_shares = shares(budget, changes, output)
    groups = group_shares(budget, device_shares)

    with open(folder / "kbudget_devices.csv", "w") as out:
        out.write("group,cell,device,model,sigma,share_pct\n")
        for device in budget:
            key = f"{device.cell}.{device.name}"
            out.write(f"{device.group},{device.cell},{device.name},{device.model},"
                      f"{sigmas[device.cell, device.name]:.6e},{device_shares[key]:.6f}\n")
    print(f"vref_mv = {1e3 * output:.4f}")
    for key, value in groups.items():
        print(f"share_{key}_pct = {value:.5f}")
    print(f"total_pct = {root_square(groups.values()):.5f}")
    print(f"without_ratio_pct = {root_square(v for k, v in groups.items() if k != RATIO_GROUP):.5f}")


# record

def read_figures(text, names):
    """Figures printed as name = number, each named one exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise ValueError(f"{match[1]} printed twice")
        found[match[1]] = number(match[2], match[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing: {', '.join(missing)}")
    return found


def budget_figures(folder):
    """Group shares and VREF of the budget runs at each temperature."""
    names = [f"share_{key}_pct" for key in GROUP_NAMES] + ["vref_mv"]
    found = {}
    for temp in TEMPERATURES:
        logs = list(Path(folder).glob(f"spec/kbudget/tt_temp_{temp:g}*/command.log"))
        if len(logs) != 1:
            raise ValueError(f"{folder} holds {len(logs)} budget runs at tt, {temp} C, not 1")
        figures = read_figures(logs[0].read_text(), names)
        if any(figures[name] < 0 for name in names) or not figures["vref_mv"] > 0:
            raise ValueError(f"{logs[0]} holds a negative share or no VREF")
        found[temp] = figures
    return found


# In DC the buffers' wells and start-up gates sit at VDD and the PTAT kick at its emitter.
SETTLE_GAP_MV = 10.0


def spread(folder, samples=SAMPLES):
    """Mean and sample sigma of VREF in mV over the mismatch run of transfer_op."""
    logs = sorted(Path(folder).glob("spec/transfer_op/tt_sample_*/run.log"))
    if len(logs) != samples:
        raise ValueError(f"{folder} holds {len(logs)} transfer_op samples at tt, not {samples}")
    values = []
    for log in logs:
        found = read_figures(log.read_text(), ["vref_mv", "settle_gap_mv"])
        if found["settle_gap_mv"] > SETTLE_GAP_MV:
            raise ValueError(f"{log}: a slow node of the reference path sits {found['settle_gap_mv']:.2f} mV from its "
                             "settled value, so the operating point is not settled")
        values.append(found["vref_mv"])
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def exponent(cold, hot, cold_c=TEMPERATURES[0], hot_c=TEMPERATURES[-1]):
    """n of a share that goes as T^-n, from its values at the two ends; None for a share of zero."""
    if cold <= 0 or hot <= 0:
        return None
    return math.log(cold / hot) / math.log((hot_c + KELVIN) / (cold_c + KELVIN))


def falls_as_one_over_t(value):
    return value is not None and value > ONE_OVER_T_EXPONENT


def largest(group_values):
    """The group with the largest share, and its share."""
    if not group_values:
        raise ValueError("no group shares")
    key = max(group_values, key=lambda name: group_values[name])
    return key, group_values[key]


def summary(figures):
    """Per-group shares at each temperature, their exponents, and the root-square sums."""
    rows = []
    for key, name in GROUP_NAMES.items():
        values = [figures[temp][f"share_{key}_pct"] for temp in TEMPERATURES]
        power = exponent(values[0], values[-1])
        rows.append({"key": key, "name": name, "values": values, "exponent": power,
                     "one_over_t": falls_as_one_over_t(power)})
    sums = {
        "all groups": [root_square(row["values"][index] for row in rows) for index in range(len(TEMPERATURES))],
        "all but R1:R2": [root_square(row["values"][index] for row in rows if row["key"] != RATIO_GROUP)
                          for index in range(len(TEMPERATURES))],
        "groups falling as 1/T": [root_square(row["values"][index] for row in rows if row["one_over_t"])
                                  for index in range(len(TEMPERATURES))],
    }
    return rows, sums


def write_record(budget_folder, spread_folder, doc=ROOT / "doc"):
    figures = budget_figures(budget_folder)
    mean, sigma = spread(spread_folder)
    rows, sums = summary(figures)
    at_27 = {row["key"]: row["values"][1] for row in rows}
    worst_key, worst_value = largest(at_27)
    made_on = revision.commit()
    source = (f"the kbudget bench (signoff/records/records.toml, schematic ptat, ktrim at word 64 and refbuf, tt, "
              f"1.8 V, 0, 27 and 70 C) and the transfer_op bench at tt with {SAMPLES} samples (seeds 1 to "
              f"{SAMPLES}, schematic with the log core and the DDA pairs extracted), at commit {made_on}")

    with open(Path(doc) / "kbudget.csv", "w") as out:
        out.write(f"# K budget by matched group, generated by tools/kbudget.py (make kbudget) from {source}; "
                  "shares in percent of K, one sigma\n")
        out.write("group,share_0c_pct,share_27c_pct,share_70c_pct,temperature_exponent,falls_as_1_over_t\n")
        for row in rows:
            power = "" if row["exponent"] is None else f"{row['exponent']:.2f}"
            out.write(f"{row['name']},{','.join(f'{value:.4f}' for value in row['values'])},{power},"
                      f"{'yes' if row['one_over_t'] else 'no'}\n")
        for name, values in sums.items():
            out.write(f"{name},{','.join(f'{value:.4f}' for value in values)},,\n")
        out.write(f"transfer_op {SAMPLES} samples,,{100 * sigma / mean:.4f},,,\n")

    lines = ["K budget by matched group", "=========================", "",
             f"This page is generated by ``tools/kbudget.py`` (``make kbudget``) from {source}.", "",
             "Each share is the change of VREF / VT for one sigma of the kit's mismatch on each device of a group, "
             "in percent of K, summed root-square within the group. A threshold term is a series source on the "
             "gate, a resistor's term a series source of its current times the sigma of its body and head, and a "
             "pnp's term a current beside its emitter for its IS and BF mismatch. The exponent n fits a share that "
             "goes as T to the power -n over 0 to 70 C, and a share with n above "
             f"{ONE_OVER_T_EXPONENT:g} is marked as falling as 1/T, which a trim at 27 C does not hold at 0 and "
             "70 C.", "",
             f"At 27 C the budget gives {sums['all groups'][1]:.3f} % in all, against {100 * sigma / mean:.3f} % "
             f"(VREF {mean:.2f} mV, sigma {sigma:.3f} mV) over the {SAMPLES} samples of transfer_op, and the "
             f"nominal VREF of the budget is {figures[27]['vref_mv']:.2f} mV. The largest share is the "
             f"{GROUP_NAMES[worst_key]}, {worst_value:.3f} %.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Group", "     - 0 C (%)", "     - 27 C (%)", "     - 70 C (%)", "     - n", "     - as 1/T"]
    for row in rows:
        power = "" if row["exponent"] is None else f"{row['exponent']:.2f}"
        lines += [f"   * - {row['name']}"] + [f"     - {value:.3f}" for value in row["values"]]
        lines += [f"     - {power}", f"     - {'yes' if row['one_over_t'] else 'no'}"]
    for name, values in sums.items():
        lines += [f"   * - {name}"] + [f"     - {value:.3f}" for value in values] + ["     -", "     -"]
    lines += [f"   * - transfer_op, {SAMPLES} samples", "     -", f"     - {100 * sigma / mean:.3f}", "     -",
              "     -", "     -"]
    (Path(doc) / "kbudget.rst").write_text("\n".join(lines) + "\n")
    print(f"wrote doc/kbudget.csv and doc/kbudget.rst, largest share {GROUP_NAMES[worst_key]} {worst_value:.3f} %")


if __name__ == "__main__":
    if sys.argv[1:] == ["bench"]:
        bench()
    elif len(sys.argv) == 4 and sys.argv[1] == "record":
        write_record(Path(sys.argv[2]), Path(sys.argv[3]))
    else:
        sys.exit("usage: python3 -m tools.kbudget bench | record BUDGET_FOLDER SPREAD_FOLDER")
