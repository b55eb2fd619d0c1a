"""Parameters of the real-number model from block runs, and the model against the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from tools import conversion

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
BITS = 10
IREF = 1.4e-6
CURRENT = 1e-6
RECORD = re.compile(r"^(core|amplifier|trim|dac|decision)\s+(.*)$")
FIELD = re.compile(r"(\w+)=(\S+)")
POINT = re.compile(r"^point iin=(\S+) conversion=(\d+) code=(\d+) fractional=(\S+) va=(\S+)$")


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def records(log_text, kind):
    """The echoed records of one kind, each a dict of floats; a garbled record is an error."""
    found = []
    for line in log_text.split("\n"):
        match = RECORD.match(line.strip())
        if not match or match[1] != kind:
            continue
        fields = dict(FIELD.findall(match[2]))
        try:
            found.append({name: float(value) for name, value in fields.items()})
        except ValueError as error:
            raise ValueError(f"garbled {kind} record: {line.strip()!r}") from error
    if not found:
        raise ValueError(f"the run printed no {kind} record")
    return found


# log core

def core_current(vbe, law, vt):
    """One array's emitter current: Gummel-Poon forward law with high injection and recombination."""
    ideal = law["core_is"] * numpy.exp(vbe / (law["core_nf"] * vt))
    qb = (1 + numpy.sqrt(1 + 4 * ideal / law["core_ikf"])) / 2
    return ideal / qb + law["core_ise"] * numpy.exp(vbe / (law["core_ne"] * vt))


def fit_core_law(currents, voltages, temp_c, iterations=200):
    """Fit the five law parameters to (current, emitter voltage) points by damped Gauss-Newton on ln(I)."""
    currents, voltages = numpy.asarray(currents, float), numpy.asarray(voltages, float)
    if len(currents) < 8 or numpy.any(currents <= 0):
        raise ValueError("the core law needs at least 8 points of positive current")
    vt = thermal_voltage(temp_c)
    order = numpy.argsort(currents)
    currents, voltages = currents[order], voltages[order]

    # the recombination exponent is kept above 1 and the others positive through their logarithms
    def law_of(x):
        return {"core_is": math.exp(x[0]), "core_nf": x[1], "core_ise": math.exp(x[2]), "core_ne": 1 + math.exp(x[3]),
                "core_ikf": math.exp(x[4])}

    def residual(x):
        return numpy.log(core_current(voltages, law_of(x), vt)) - numpy.log(currents)

    # start from the slope of the middle decades, 5 % recombination at the lowest point and a far knee
    middle = slice(len(currents) // 4, 3 * len(currents) // 4)
    slope, intercept = numpy.polyfit(voltages[middle], numpy.log(currents[middle]), 1)
    start_nf = 1 / (slope * vt)
    start_ise = 0.05 * currents[0] / math.exp(voltages[0] / (2 * vt))
    x = numpy.array([intercept, start_nf, math.log(start_ise), 0.0, math.log(100 * currents[-1])])
    damping = 1e-3
    cost = float(numpy.sum(residual(x) ** 2))
    for _ in range(iterations):
        base = residual(x)
        jacobian = numpy.empty((len(base), len(x)))
        for index in range(len(x)):
            shifted = x.copy()
            shifted[index] += 1e-6
            jacobian[:, index] = (residual(shifted) - base) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ base
        while True:
            scale = numpy.diag(numpy.diag(normal)) + 1e-9 * numpy.trace(normal) * numpy.eye(len(x))
            trial = x - numpy.linalg.solve(normal + damping * scale, gradient)
            trial_cost = float(numpy.sum(residual(trial) ** 2))
            if numpy.isfinite(trial_cost) and trial_cost < cost:
                x, cost, damping = trial, trial_cost, damping / 3
                break
            damping *= 4
            if damping > 1e8:
                break
        if damping > 1e8:
            break
    law = law_of(x)
    worst_mv = 1e3 * float(numpy.max(numpy.abs(law_voltage(currents, law, vt) - voltages)))
    return law, worst_mv


def law_voltage(currents, law, vt):
    """Emitter voltages that carry the currents, by bisection as in the model."""
    currents = numpy.atleast_1d(numpy.asarray(currents, float))
    low, high = numpy.zeros_like(currents), numpy.full_like(currents, 1.5)
    for _ in range(60):
        middle = (low + high) / 2
        below = core_current(middle, law, vt) < currents
        low, high = numpy.where(below, middle, low), numpy.where(below, high, middle)
    return (low + high) / 2


# amplifier, reference and DAC

def amplifier_parameters(points, temp_c):
    """DDA gain and output offset by a straight line, VR and K at the reference current."""
    inputs = numpy.array([point["vin"] - point["vref_core"] for point in points])
    outputs = numpy.array([point["va"] - point["vr"] for point in points])
    if len(points) < 3 or numpy.ptp(inputs) <= 0:
        raise ValueError("the amplifier needs at least 3 points at different inputs")
    gain, offset = numpy.polyfit(inputs, outputs, 1)
    if not gain > 0:
        raise ValueError(f"the amplifier gain is {gain:g}, so VA does not follow IN")
    at_reference = min(points, key=lambda point: abs(point["iin"] - IREF))
    worst_mv = 1e3 * float(numpy.max(numpy.abs(gain * inputs + offset - outputs)))
    return {"dda_gain": float(gain), "dda_offset": float(offset), "vr": at_reference["vr"],
            "k_ratio": at_reference["vref"] / thermal_voltage(temp_c)}, worst_mv


def trim_step(points):
    """K's change a step of TRIM_K, as a share of its value at the default word, from VREF at words 0, 64, 127."""
    vref = {int(point["word"]): point["vref"] for point in points}
    if sorted(vref) != [0, 64, 127] or not all(value > 0 for value in vref.values()):
        raise ValueError(f"the trim step needs VREF at words 0, 64 and 127, not {sorted(vref)}")
    step = (vref[127] - vref[0]) / (127 * vref[64])
    if step == 0:
        raise ValueError("VREF does not move with the trim word")
    return step


def dac_parameters(record):
    """Unit capacitance and top-plate parasitics from the all-bits step.

    Every bit from 0 to 1 moves TOPP by 1023 Cu VREF / (1024 Cu + Cp), and TOPN by as much downward,
    since the dummy unit stays on VSS.
    """
    unit, vref = record["unit_cap"], record["vref"]
    if not 0 < unit < 1e-12:
        raise ValueError(f"a unit capacitance of {unit:g} F is not a 1 um MIM unit")
    parasitics = {}
    for side, step in (("p", record["step_p"]), ("n", -record["step_n"])):
        if not 0 < step < vref:
            raise ValueError(f"the {side} top plate moved {step:g} V for a reference of {vref:g} V")
        parasitics[side] = unit * (1023 * vref / step - 1024)
        if parasitics[side] < 0:
            raise ValueError(f"the {side} top plate moved more than its capacitors allow")
    result = {"parasitic_p": parasitics["p"], "parasitic_n": parasitics["n"]}
    for side in "pn":
        for bit in range(BITS):
            result[f"cap_{side}_{bit}"] = unit * 2 ** bit
        result[f"cap_{side}_dummy"] = unit
    return result, unit


def comparator_offset(decisions):
    """Mean of the input at which the decision turns high on the rising ramp and low on the falling one."""
    half = len(decisions) // 2
    rising = next((item["diff"] for item in decisions[:half] if item["out"] > 0), None)
    falling = next((item["diff"] for item in decisions[half:] if item["out"] < 0), None)
    if rising is None or falling is None:
        raise ValueError("the comparator did not change its decision on both ramps")
    return (rising + falling) / 2


def agreement(model_fractional, transistor_fractional):
    """Distance in LSB between the model's and the transistors' fractional codes."""
    return abs(model_fractional - transistor_fractional)


def write_parameters(path, parameters):
    with open(path, "w") as out:
        for name, value in parameters.items():
            out.write(f"{name} = {value:.9g}\n")


# runs

def compose(template, folder, name, includes, substitutions=()):
    """A deck from a template: its title line, the includes, then its body."""
    lines = Path(template).read_text().split("\n")
    body = "\n".join(lines[1:])
    for old, new in substitutions:
        if old not in body:
            raise ValueError(f"{template} holds no {old!r}")
        body = body.replace(old, new)
    text = lines[0] + "\n" + "".join(f".include {path}\n" for path in includes) + body
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


# One thread, and an operating point that falls back to a transient runs it for 1 ms, long enough for the
# reference path's start-up to end, where ngspice's own 10 us leaves it charging.
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\noptran 1 1 1 1u 1m 0\n"


def run_ngspice(deck, allow_errors=False):
    """Run one deck in its folder; any ngspice error fails the run unless the caller judges the log itself."""
    folder = deck.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    print(f"running {deck.name}", flush=True)
    # keep ngspice's messages in order with the deck's own lines, which a caller may read point by point
    result = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log = result.stdout
    (folder / f"{deck.stem}.log").write_text(log)
    failed = result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE)
    if failed and not allow_errors:
        raise RuntimeError(f"{deck.name} failed, see {folder / (deck.stem + '.log')}")
    return log


def top_level(folder):
    """The top-level subcircuit without its includes, since the leaves come from the sign-off netlist."""
    lines = (ROOT / "spice" / "burdenlog.spice").read_text().split("\n")
    kept = [line for line in lines if not line.lower().startswith(".include")]
    path = Path(folder) / "top.spice"
    path.write_text("\n".join(kept))
    return path


def converter_harness(folder):
    """The converter harness without its own model, cell and parameter lines."""
    text = (DECKS.parent / "converter.inc").read_text()
    dropped = [".param vdd=1.8 vmid=1.2", ".include ../spice/burdenlog.spice"]
    for line in dropped:
        if line not in text:
            raise ValueError(f"converter.inc no longer holds {line!r}")
        text = text.replace(line, "")
    text = text.replace("$ROOT", str(ROOT))
    path = Path(folder) / "converter.inc"
    path.write_text(text)
    return path


def block_parameters(folder, header, netlist, temp_c):
    """Run the block decks and return the model's parameters with the quality of each fit."""
    includes = [header, netlist]
    core = records(run_ngspice(compose(DECKS / "core.sp", folder, "core", includes)), "core")
    law, core_error_mv = fit_core_law([point["iin"] for point in core], [point["vin"] for point in core],
                                     temp_c)
    amplifier_log = run_ngspice(compose(DECKS / "amplifier.sp", folder, "amplifier", includes))
    amplifier, amplifier_error_mv = amplifier_parameters(records(amplifier_log, "amplifier"), temp_c)
    amplifier["trim_step"] = trim_step(records(amplifier_log, "trim"))
    dac, unit = dac_parameters(records(run_ngspice(compose(DECKS / "dac.sp", folder, "dac", includes)), "dac")[0])

    # judge the comparator at the top plates' common mode near 1 uA
    vref = amplifier["k_ratio"] * thermal_voltage(temp_c)
    common_mode = float(os.environ["SIGNOFF_VMID"]) + vref / 2 - amplifier["vr"]
    comparator_deck = compose(DECKS / "comparator.sp", folder, "comparator", includes,
                              [(".param cm=0.75", f".param cm={common_mode:.4f}")])
    offset = comparator_offset(records(run_ngspice(comparator_deck), "decision"))

    parameters = {"temp_c": temp_c, "iref": IREF, **law, **amplifier, **dac, "comparator_offset": offset}
    quality = {"core_fit_mv": core_error_mv, "amplifier_fit_mv": amplifier_error_mv, "unit_cap_ff": unit * 1e15,
               "common_mode_v": common_mode}
    return parameters, quality


def run_model(folder, parameter_file, currents):
    """Convert each current twice in the model; return (current, code, fractional, va) of each second one."""
    folder = Path(folder)
    currents_file = folder / "model_currents.txt"
    currents_file.write_text("".join(f"{current:.9g}\n" for current in currents))
    binary = folder / "model.vvp"
    sources = [ROOT / "rtl" / "burdenlog_sar.sv", ROOT / "rtl" / "burdenlog_model.sv",
               ROOT / "benches" / "model_points_tb.sv"]
    print(f"running the model at {len(currents)} currents", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameter_file}",
                             f"+currents={currents_file}"], capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"the model failed, see {folder / 'model.log'}")
    return model_points(result.stdout, len(currents))


def model_points(text, expected):
    """The second conversion of each current from the model's printout."""
    points = []
    for line in text.split("\n"):
        match = POINT.match(line.strip())
        if match and int(match[2]) == 1:
            points.append((float(match[1]), int(match[3]), float(match[4]), float(match[5])))
    if len(points) != expected:
        raise ValueError(f"the model printed {len(points)} judged conversions for {expected} currents")
    return points


def transistor_conversion(folder, header, netlist):
    """The second conversion at 1 uA on the transistors, checked against the first."""
    includes = [header, netlist, top_level(folder), converter_harness(folder)]
    run_ngspice(compose(DECKS / "conversion.sp", folder, "conversion", includes))
    waves = conversion.read_waveforms(Path(folder) / "conversion")
    edges = conversion.done_edges(waves)
    if len(edges) < 2:
        raise ValueError(f"the transistor run holds {len(edges)} whole conversions, not 2")
    previous, result = conversion.conversion_at(waves, edges[0]), conversion.conversion_at(waves, edges[1])
    point = {"data": "conversion", "conversion": 1, "previous": 0}
    conversion.check_predecessor(point, previous, result)
    return result


def bench():
    """The model bench: block parameters, the model and the transistors at 1 uA, and their difference."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    parameters, quality = block_parameters(folder, header, netlist, temp_c)
    parameter_file = folder / "model_params.txt"
    write_parameters(parameter_file, parameters)
    for name, value in quality.items():
        print(f"{name} = {value:.4g}")

    _, model_code, model_fractional, _ = run_model(folder, parameter_file, [CURRENT])[0]
    transistors = transistor_conversion(folder, header, netlist)

    print(f"k_ratio = {parameters['k_ratio']:.5f}")
    print(f"trim_step_pct = {100 * parameters['trim_step']:.5f}")
    print(f"dda_gain = {parameters['dda_gain']:.5f}")
    print(f"comparator_offset_mv = {1e3 * parameters['comparator_offset']:.4f}")
    print(f"model_code = {model_code}")
    print(f"model_fractional = {model_fractional:.3f}")
    print(f"transistor_code = {transistors.code}")
    print(f"transistor_fractional = {transistors.fractional:.3f}")
    print(f"agreement_lsb = {agreement(model_fractional, transistors.fractional):.3f}")


if __name__ == "__main__":
    if sys.argv[1:] != ["bench"]:
        sys.exit("usage: python3 -m tools.model bench")
    bench()
