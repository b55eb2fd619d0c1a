"""DAC linearity from the mismatch run through the real-number model."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

import numpy

from tools import revision

BITS = 10
CODES = 2 ** BITS
NAMES = [str(bit) for bit in range(BITS)] + ["all"]
LINE = re.compile(r"^\s*(step_[pn]_(?:\d|all)_mv|c_unit_ff|vref_mv|msb_dnl_lsb)\s*=\s*(\S+)\s*$")
SUPERPOSITION_LSB = 0.1
SWEEP_LOW = 5e-9
SWEEP_HIGH = 4e-4
SWEEP_POINTS = 65536
ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["rtl/burdenlog_sar.sv", "rtl/burdenlog_model.sv", "benches/model_dnl_tb.sv"]


def read_steps(text):
    """Bit steps, unit capacitance and VREF that the dac_weights deck printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            if re.match(r"^\s*(step_[pn]_|c_unit_ff|vref_mv|msb_dnl_lsb)", line):
                raise ValueError(f"garbled line: {line.strip()}")
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"garbled value in: {line.strip()}") from None
        if not numpy.isfinite(number):
            raise ValueError(f"value is not a number in: {line.strip()}")
        if name in found and found[name] != number:
            raise ValueError(f"{name} printed twice with different values")
        found[name] = number
    needed = [f"step_{side}_{name}_mv" for side in "pn" for name in NAMES] + ["c_unit_ff", "vref_mv", "msb_dnl_lsb"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise ValueError(f"missing: {', '.join(missing)}")
    for name in needed[:-1]:
        if found[name] <= 0:
            raise ValueError(f"{name} = {found[name]:g} is not positive")
    return found


def capacitances(steps):
    """Model capacitors in farads from the steps: step_i = C_i VREF / C_total on each plate.

    The all-bits step fixes C_total once the switched units are taken as 1023 mean units, and the dummy is
    one mean unit. What is left of C_total is the top-plate parasitic. The single steps must add up to the
    all-bits step within SUPERPOSITION_LSB, or the plates did not settle or respond linearly.
    """
    unit = steps["c_unit_ff"] * 1e-15
    values = {}
    for side in "pn":
        ratios = numpy.array([steps[f"step_{side}_{bit}_mv"] for bit in range(BITS)]) / steps["vref_mv"]
        ratio_all = steps[f"step_{side}_all_mv"] / steps["vref_mv"]
        error_lsb = abs(ratios.sum() - ratio_all) / (ratio_all / (CODES - 1))
        if error_lsb > SUPERPOSITION_LSB:
            raise ValueError(f"{side} array: single steps add up to {error_lsb:.3f} LSB off the all-bits step")
        if ratio_all >= 1:
            raise ValueError(f"{side} array: the all-bits step is not below VREF")
        total = (CODES - 1) * unit / ratio_all
        for bit in range(BITS):
            values[f"cap_{side}_{bit}"] = ratios[bit] * total
        values[f"cap_{side}_dummy"] = unit
        values[f"parasitic_{side}"] = total - ratios.sum() * total - unit
        if values[f"parasitic_{side}"] <= 0:
            raise ValueError(f"{side} array: the steps leave no room for a top-plate parasitic")
    return values


def parameter_file(nominal, values):
    """The nominal parameter file with each capacitor and parasitic replaced, every other line kept."""
    lines, replaced = [], set()
    for line in nominal.splitlines():
        name = line.split("=")[0].strip()
        if name in values:
            lines.append(f"{name} = {values[name]:.9e}")
            replaced.add(name)
        else:
            lines.append(line)
    missing = sorted(set(values) - replaced)
    if missing:
        raise ValueError(f"the nominal parameter file has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def read_conversions(text):
    """Codes and sampled VA of the sweep, in sweep order."""
    codes, va, count = [], [], None
    for line in text.splitlines():
        if line.startswith("conversion "):
            fields = line.split()
            if len(fields) != 4 or int(fields[1]) != len(codes):
                raise ValueError(f"garbled conversion line: {line}")
            codes.append(int(fields[2]))
            va.append(float(fields[3]))
        elif line.startswith("conversions = "):
            count = int(line.split("=")[1])
    if count is None or count != len(codes):
        raise ValueError(f"the sweep printed {len(codes)} conversions and announced {count}")
    return numpy.array(codes), numpy.array(va)


def transitions(codes, va):
    """VA of each transition into codes 1 to 1023, midway between the two conversions around it.

    Index k holds the transition from code k - 1 to k (index 0 is unused). A missing code gives two equal
    transitions. The sweep must rise in VA, give codes that never fall, and reach both end codes.
    """
    if len(codes) < 2 or numpy.any(numpy.diff(va) <= 0):
        raise ValueError("the sampled VA does not rise through the sweep")
    if numpy.any(numpy.diff(codes) < 0):
        raise ValueError("the codes fall somewhere in the sweep")
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise ValueError(f"the sweep runs from code {codes[0]} to {codes[-1]}, not 0 to {CODES - 1}")
    found = numpy.full(CODES, numpy.nan)
    first = numpy.searchsorted(codes, numpy.arange(1, CODES), side="left")
    found[1:] = (va[first - 1] + va[first]) / 2
    return found


def dnl_inl(found):
    """Endpoint DNL of codes 1 to 1022 and INL at transitions 1 to 1023, in LSB; other entries are NaN.

    The LSB is the mean width between the first and the last transition, so the INL is 0 at both ends and
    is the running sum of the DNL.
    """
    lsb = (found[CODES - 1] - found[1]) / (CODES - 2)
    if not lsb > 0:
        raise ValueError("the transitions do not rise")
    dnl = numpy.full(CODES, numpy.nan)
    inl = numpy.full(CODES, numpy.nan)
    dnl[1:CODES - 1] = numpy.diff(found[1:]) / lsb - 1
    inl[1:] = (found[1:] - found[1]) / lsb - numpy.arange(CODES - 1)
    return dnl, inl, lsb


def worst(values):
    """Code and signed value of the entry of largest magnitude, NaN entries skipped."""
    if numpy.all(numpy.isnan(values)):
        raise ValueError("no value to judge")
    code = int(numpy.nanargmax(numpy.abs(values)))
    return code, float(values[code])


def resolution_lsb(codes, va, lsb):
    """Widest VA spacing around any transition, in LSB, which bounds each transition's error at half of it."""
    changes = numpy.nonzero(numpy.diff(codes))[0]
    return float(numpy.max(va[changes + 1] - va[changes]) / lsb)


def sample_folders(run, samples):
    """Each sample's run folder under a signoff --out folder, by sample number, which must run from 1 to samples."""
    folders = {}
    for folder in Path(run).glob("spec/dac_weights/*_sample_*"):
        match = re.search(r"_sample_(\d+)$", folder.name)
        if match and folder.is_dir():
            folders[int(match.group(1))] = folder
    if sorted(folders) != list(range(1, samples + 1)):
        raise ValueError(f"the dac_weights samples under {run} are {sorted(folders)}, not 1 to {samples}")
    return dict(sorted(folders.items()))


def seed_of(folder):
    match = re.search(r"^\.option\s+seed=(\d+)", (folder / "run.sp").read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"no seed in {folder / 'run.sp'}")
    return int(match.group(1))


def run_model(simulation, parameters, output):
    """Convert the sweep in Icarus with one parameter file and return its printed text."""
    command = ["vvp", "-n", str(simulation), f"+model_params={parameters}", f"+sweep_low={SWEEP_LOW}",
               f"+sweep_high={SWEEP_HIGH}", f"+sweep_points={SWEEP_POINTS}"]
    result = subprocess.run(command, capture_output=True, text=True)
    Path(output).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "fatal" in result.stderr.lower():
        raise RuntimeError(f"the model failed with {parameters}, see {output}")
    return result.stdout


def measure(sample, folder, nominal, work, simulation):
    steps = read_steps((folder / "run.log").read_text())
    parameters = work / f"model_params_sample_{sample}.txt"
    parameters.write_text(parameter_file(nominal, capacitances(steps)))
    text = run_model(simulation, parameters, work / f"model_sample_{sample}.log")
    codes, va = read_conversions(text)
    found = transitions(codes, va)
    dnl, inl, lsb = dnl_inl(found)
    return {"sample": sample, "seed": seed_of(folder), "steps": steps, "dnl": dnl, "inl": inl, "lsb": lsb,
            "resolution": resolution_lsb(codes, va, lsb)}


def write_table(path, results, source):
    worst_dnl = max(results, key=lambda result: abs(worst(result["dnl"])[1]))
    worst_inl = max(results, key=lambda result: abs(worst(result["inl"])[1]))
    lines = [f"# generated by tools/dnl.py from {source}",
             "sample,seed,worst_dnl_lsb,dnl_code,worst_inl_lsb,inl_code,dnl_511_model_lsb,dnl_511_bench_lsb,"
             "sweep_resolution_lsb"]
    for result in results:
        dnl_code, dnl_value = worst(result["dnl"])
        inl_code, inl_value = worst(result["inl"])
        lines.append(f"{result['sample']},{result['seed']},{dnl_value:.4f},{dnl_code},{inl_value:.4f},{inl_code},"
                     f"{result['dnl'][511]:.4f},{result['steps']['msb_dnl_lsb']:.4f},{result['resolution']:.4f}")
    dnl_code, dnl_value = worst(worst_dnl["dnl"])
    inl_code, inl_value = worst(worst_inl["inl"])
    lines.append(f"worst of {len(results)},,{dnl_value:.4f},{dnl_code},{inl_value:.4f},{inl_code},,,"
                 f"{max(result['resolution'] for result in results):.4f}")
    Path(path).write_text("\n".join(lines) + "\n")
    return worst_dnl, worst_inl


def write_plot(path, results, worst_dnl, worst_inl, source):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    codes = numpy.arange(CODES)
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    for result in results:
        top.plot(codes, result["dnl"], color="0.82", linewidth=0.3)
        bottom.plot(codes, result["inl"], color="0.82", linewidth=0.3)
    top.plot(codes, worst_dnl["dnl"], color="tab:red", linewidth=0.5, label=f"sample {worst_dnl['sample']}")
    bottom.plot(codes, worst_inl["inl"], color="tab:red", linewidth=0.5, label=f"sample {worst_inl['sample']}")
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL, endpoint (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, CODES - 1)
    top.legend(loc="upper right", fontsize=8)
    bottom.legend(loc="upper right", fontsize=8)
    top.set_title(f"Model with the cdac's capacitor mismatch, {len(results)} samples at tt (schematic), "
                  "worst in red\ngenerated by tools/dnl.py", fontsize=9)
    figure.tight_layout()

    # save with a 16-colour palette, which keeps the committed picture small
    from io import BytesIO
    from PIL import Image, PngImagePlugin
    buffer = BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    pyplot.close(figure)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "tools/dnl.py")
    info.add_text("Description", f"generated by tools/dnl.py from {source}")
    picture = Image.open(buffer).convert("RGB").quantize(colors=16)
    picture.save(path, pnginfo=info, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff --out folder of the dac_weights mismatch run")
    parser.add_argument("--nominal", required=True, help="model parameter file whose capacitors are replaced")
    parser.add_argument("--work", default="build/dnl", help="folder for parameter files and model logs")
    parser.add_argument("--table", default="doc/dnl.csv")
    parser.add_argument("--plot", default="doc/dnl.png")
    parser.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(argv)

    folders = sample_folders(options.run, options.samples)
    print(f"found {len(folders)} samples under {options.run}")
    seeds = sorted(seed_of(folder) for folder in folders.values())
    source = (f"the real-number model in Icarus with the capacitors of the schematic cdac mismatch run in "
              f"{options.run} (bench dac_weights, {len(folders)} samples at tt, seeds {seeds[0]} to {seeds[-1]}) "
              f"at commit {revision.commit()}; endpoint DNL and INL in LSB, each DNL within sweep_resolution_lsb")
    nominal = Path(options.nominal).read_text()
    work = Path(options.work)
    work.mkdir(parents=True, exist_ok=True)

    # compile the model and its sweep
    simulation = work / "model_dnl_tb.vvp"
    print("compiling the model and the sweep in Icarus")
    subprocess.run(["iverilog", "-g2012", "-o", str(simulation)] + [str(ROOT / name) for name in MODEL_SOURCES],
                   check=True)

    # convert the sweep for every sample
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {pool.submit(measure, sample, folder, nominal, work, simulation): sample
                   for sample, folder in folders.items()}
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            dnl_code, dnl_value = worst(result["dnl"])
            inl_code, inl_value = worst(result["inl"])
            print(f"sample {result['sample']}: worst DNL {dnl_value:+.4f} LSB at code {dnl_code}, "
                  f"worst INL {inl_value:+.4f} LSB at code {inl_code}", flush=True)
            results.append(result)
    results.sort(key=lambda result: result["sample"])

    # check the model's major carry against the bench's own
    # Both come from the same steps, so they can differ by the sweep's resolution and rounding alone.
    for result in results:
        difference = abs(abs(result["dnl"][511]) - result["steps"]["msb_dnl_lsb"])
        if difference > result["resolution"] + 0.01:
            raise ValueError(f"sample {result['sample']}: the model's DNL at code 511 is {difference:.4f} LSB "
                             "off the bench's")

    # write the table and the plot
    worst_dnl, worst_inl = write_table(options.table, results, source)
    write_plot(options.plot, results, worst_dnl, worst_inl, source)
    dnl_code, dnl_value = worst(worst_dnl["dnl"])
    inl_code, inl_value = worst(worst_inl["inl"])
    print(f"worst_dnl_lsb = {dnl_value:.4f}")
    print(f"worst_inl_lsb = {inl_value:.4f}")
    print(f"wrote {options.table} and {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
