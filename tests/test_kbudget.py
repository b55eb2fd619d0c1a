"""Tests of the K budget."""

import math

import pytest

from tools import kbudget

GLOBAL = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf = 5.537e-02 ;  PNP BF
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 1.662e-02 ;  PNP IS
+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  300 Ohm-sq Poly resistor
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  Poly resistor head
"""

ADDED = "+ delvto = {{sw_vth0_{0}+sw_mm_vth0_{0}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}}\n"
FET = "".join(f".subckt  {model} d g s b mult=1\n{ADDED.format(model)}.ends {model}\n"
              for model in ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"))
FET += """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.ends sky130_fd_pr__nfet_01v8
"""

BJT = """.subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
.param  dkispp5x = 1.0046e+00
+ mm_bf = {0.45*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.13*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
"""

CELLS = """* cells
.subckt ptat VDD VSS VPTAT IB1 IB2 IB3 IB4
xq13 VSS VSS emit1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xr1a rtop emit8 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xp2 pdrain2 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=8 nf=32 ad=55.68 as=55.68 pd=385.16 ps=385.16
xcv1 VPTAT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
cwire_pgate pgate VSS 10f
.ends ptat
.subckt ktrim VDD VSS VPTAT VTRIM TRIM_K6 TRIM_K5 TRIM_K4 TRIM_K3 TRIM_K2 TRIM_K1 TRIM_K0
xbase1 tap0 base1 VSS sky130_fd_pr__res_high_po w=1.41 l=117
xk6short coarse6 TRIM_K6 coarse5 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16
.ends ktrim
.subckt refbuf VDD VSS IBIAS VIN VOUT
xnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends refbuf
"""


def kit(tmp_path, global_text=GLOBAL, fet_text=FET, bjt_text=BJT):
    for name, text in (("global", global_text), ("fet", fet_text), ("bjt", bjt_text), ("resistors", "* none\n")):
        (tmp_path / f"models_{name}.spice").write_text(text)
    header = "".join(f".include {tmp_path}/models_{name}.spice\n" for name in ("global", "fet", "bjt", "resistors"))
    return kbudget.constants(header)


def test_threshold_sigma_from_kit_constants(tmp_path):
    print("threshold sigma of a long pfet_01v8_lvt and of an nfet_01v8 with the kit's geometry factor")
    constants = kit(tmp_path)
    pfet = kbudget.Device("ptat", "xp2", "sky130_fd_pr__pfet_01v8_lvt", [], {"w": "192", "l": "8"}, "mirror_diode")
    assert kbudget.vth_sigma(pfet, constants) == pytest.approx(10.89e-3 / math.sqrt(1536), rel=1e-9)
    nfet = kbudget.Device("refbuf", "xnb", "sky130_fd_pr__nfet_01v8", [], {"w": "24", "l": "8"}, "refbuf_bias")
    factor = (0.008 + 0.992) * (0.035 * 7 / 24 + 0.965) * (0.001 * 56 / 192 + 0.999)
    assert kbudget.vth_sigma(nfet, constants) == pytest.approx(factor * 3.356e-3 / math.sqrt(192), rel=1e-9)
    assert constants["pnp_is"] == pytest.approx(0.13 * 1.662e-2)
    assert constants["pnp_bf"] == pytest.approx(0.45 * 5.537e-2)


def test_missing_or_garbled_kit_constant_fails(tmp_path):
    print("refusing a kit without the pfet_01v8_lvt constant, with a garbled one, or with an unknown delvto")
    with pytest.raises(ValueError):
        kit(tmp_path, global_text=GLOBAL.replace("sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt", "sw_other"))
    with pytest.raises(ValueError):
        kit(tmp_path, global_text=GLOBAL.replace("1.089e-02", "1.0.89e-02"))
    with pytest.raises(ValueError):
        kit(tmp_path, fet_text=FET.replace("delvto = {swx_vth*", "delvto = {sqrt(swx_vth)*"))
    with pytest.raises(ValueError):
        kbudget.constants(f".include {tmp_path}/models_global.spice\n")


def test_perturbed_netlist_sources():
    print("a gate source on each MOS, series source and meter on each resistor, meters and a current on each pnp")
    text, budget = kbudget.perturbed_netlist(CELLS)
    assert [(device.cell, device.name, device.group) for device in budget] == [
        ("ptat", "xq13", "pnps"), ("ptat", "xr1a", "r1_r2"), ("ptat", "xp2", "mirror_diode"),
        ("ktrim", "xbase1", "r1_r2"), ("ktrim", "xk6short", "trim_switches"), ("refbuf", "xnb", "refbuf_bias")]
    lines = text.splitlines()
    assert "xp2 pdrain2 kb_xp2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=8 nf=32 ad=55.68 as=55.68 pd=385.16 " \
           "ps=385.16" in lines
    assert "vkb_xp2 kb_xp2 pgate dc 0" in lines
    assert "xnb IBIAS kb_xnb VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58" in lines
    assert "vkb_xr1a rtop kb_xr1a dc 0" in lines and "vkbo_xr1a kbo_xr1a emit8 dc 0" in lines
    assert "xq13 kbc_xq13 VSS kbe_xq13 sky130_fd_pr__pnp_05v5_W3p40L3p40" in lines
    assert "ikb_xq13 emit1 VSS dc 0" in lines
    assert "xcv1 VPTAT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43" in lines


def test_degeneration_units_grouped_by_leg():
    print("placing the core legs' degeneration units in their own group and the bias legs' units with their legs")
    assert kbudget.group_of("ptat", "xrd2c") == "mirror_degeneration"
    assert kbudget.group_of("ptat", "xrd6a") == "bias_legs"
    assert kbudget.group_of("ptat", "xpc6") == "bias_legs"
    assert kbudget.group_of("ptat", "xstartn") == "startup"


def test_node_voltages_for_nodesets():
    print("reading the nominal node voltages, skipping branch currents, and writing them as nodesets")
    text = "vref = 2.680000e-01\nxptat.pgate = 1.222000e+00\nv.xptat.vkb_xp2#branch = 1.0e-06\nnoise\n"
    voltages = kbudget.node_voltages(text)
    assert voltages == {"vref": pytest.approx(0.268), "xptat.pgate": pytest.approx(1.222)}
    assert kbudget.nodesets(voltages) == [".nodeset v(vref)=2.6800000e-01", ".nodeset v(xptat.pgate)=1.2220000e+00"]
    with pytest.raises(ValueError):
        kbudget.node_voltages("xptat.pgate = 1.222000e+00\n")
    with pytest.raises(ValueError):
        kbudget.node_voltages("vref = 2.68.0e-01\n")


def test_core_that_did_not_start_fails():
    print("accepting VREF of K = 10.4 at 27 C and refusing a core left off or far above it")
    kbudget.check_started(0.268, 27)
    kbudget.check_started(0.3069, 70)
    for vref in (0.0, 0.01, 1.2):
        with pytest.raises(ValueError):
            kbudget.check_started(vref, 27)


def test_unknown_or_ungrouped_device_fails():
    print("refusing a device of an unknown kind, one outside every group, a missing cell and a stray subcircuit")
    with pytest.raises(ValueError):
        kbudget.devices(CELLS.replace("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po"))
    with pytest.raises(ValueError):
        kbudget.devices(CELLS.replace("xp2 ", "xp9 "))
    with pytest.raises(ValueError):
        kbudget.devices(CELLS.replace(".subckt refbuf", ".subckt refbuffer"))
    with pytest.raises(ValueError):
        kbudget.perturbed_netlist(CELLS + ".subckt extra a b\n.ends extra\n")


def test_sigmas_and_shares_known_answer(tmp_path):
    print("sigmas from the nominal records and shares from the changes, root-square within a group")
    constants = kit(tmp_path)
    _, budget = kbudget.perturbed_netlist(CELLS)
    nominal = kbudget.records("nominal name=output value=0.25\n"
                              "nominal name=ptat.xq13 emitter=1e-06 collector=-9.5e-07\n"
                              "nominal name=ptat.xr1a head=0.002 body=0.3\n"
                              "nominal name=ktrim.xbase1 head=0.002 body=0.3\n", "nominal")
    sigmas = kbudget.sigmas_of(budget, nominal, constants)
    assert sigmas["ptat", "xq13"] == pytest.approx(math.hypot(0.13 * 1.662e-2 * 1e-6, 0.45 * 5.537e-2 * 5e-8))
    assert sigmas["ptat", "xr1a"] == pytest.approx(math.hypot(0.3 * 2.06e-2 / math.sqrt(1.41 * 117),
                                                              0.002 * 6.3e-2 / math.sqrt(1.41)))
    changes = kbudget.records("change name=ptat.xq13 half=-0.0001 plus=0.2499 minus=0.2501\n"
                              "change name=ptat.xr1a half=0.0 plus=0.25 minus=0.25\n"
                              "change name=ptat.xp2 half=0.00075 plus=0.25075 minus=0.24925\n"
                              "change name=ktrim.xbase1 half=0.0 plus=0.25 minus=0.25\n"
                              "change name=ktrim.xk6short half=0.0 plus=0.25 minus=0.25\n"
                              "change name=refbuf.xnb half=-0.001 plus=0.249 minus=0.251\n", "change")
    shares = kbudget.shares(budget, changes, 0.25)
    assert shares["ptat.xq13"] == pytest.approx(0.04)
    assert shares["ptat.xp2"] == pytest.approx(0.3)
    groups = kbudget.group_shares(budget, shares)
    assert groups["mirror_diode"] == pytest.approx(0.3)
    assert groups["refbuf_bias"] == pytest.approx(0.4)
    assert groups["vptat_leg"] == 0
    assert kbudget.root_square(groups.values()) == pytest.approx(math.sqrt(0.3 ** 2 + 0.4 ** 2 + 0.04 ** 2))


def test_failed_or_missing_change_fails(tmp_path):
    print("refusing a change run that lost its operating point, misses a device or is garbled")
    _, budget = kbudget.perturbed_netlist(CELLS)
    good = {"ptat.xq13": {"half": 1e-4, "plus": 0.2501, "minus": 0.2499},
            "ptat.xr1a": {"half": 0.0, "plus": 0.25, "minus": 0.25},
            "ptat.xp2": {"half": 1e-3, "plus": 0.251, "minus": 0.249},
            "ktrim.xbase1": {"half": 0.0, "plus": 0.25, "minus": 0.25},
            "ktrim.xk6short": {"half": 0.0, "plus": 0.25, "minus": 0.25}}
    with pytest.raises(ValueError):
        kbudget.shares(budget, good, 0.25)
    good["refbuf.xnb"] = {"half": 0.1, "plus": 0.35, "minus": 0.15}
    with pytest.raises(ValueError):
        kbudget.shares(budget, good, 0.25)
    with pytest.raises(ValueError):
        kbudget.records("change name=ptat.xp2 half=0.0x1 plus=0.251 minus=0.249\n", "change")
    with pytest.raises(ValueError):
        kbudget.sigmas_of(budget, {}, kit(tmp_path))


def test_exponent_marks_one_over_t():
    print("a share that goes as 1/T has exponent 1 and is marked, a constant one has 0 and is not")
    cold, hot = 1 / (0 + 273.15), 1 / (70 + 273.15)
    assert kbudget.exponent(cold, hot) == pytest.approx(1.0)
    assert kbudget.exponent(0.1, 0.1) == pytest.approx(0.0)
    assert kbudget.exponent(hot, cold) == pytest.approx(-1.0)
    assert kbudget.falls_as_one_over_t(kbudget.exponent(cold, hot))
    assert not kbudget.falls_as_one_over_t(kbudget.exponent(0.1, 0.1))
    assert kbudget.exponent(0.0, 0.0) is None and not kbudget.falls_as_one_over_t(None)


def test_largest_share_in_both_orders():
    print("picking the largest share whichever group comes first")
    assert kbudget.largest({"mirror_diode": 0.8, "nfet_pair": 0.5}) == ("mirror_diode", 0.8)
    assert kbudget.largest({"nfet_pair": 0.5, "mirror_diode": 0.8}) == ("mirror_diode", 0.8)
    with pytest.raises(ValueError):
        kbudget.largest({})


def budget_log(scale):
    lines = ["running kbudget_changes.sp", f"vref_mv = {268 * scale:.4f}"]
    for key in kbudget.GROUP_NAMES:
        value = 0.1 if key == kbudget.RATIO_GROUP else 0.5 / scale if key == "mirror_diode" else 0.01 / scale
        lines.append(f"share_{key}_pct = {value:.6f}")
    return "\n".join(lines) + "\n"


def write_runs(base, temperatures=(0, 27, 70), samples=30, garble=None, unsettled=None):
    for temp in temperatures:
        folder = base / "budget" / "spec" / "kbudget" / f"tt_temp_{temp:.1f}"
        folder.mkdir(parents=True)
        text = budget_log((temp + 273.15) / 300.15)
        if garble == temp:
            text = text.replace("share_nfet_pair_pct = ", "share_nfet_pair_pct = x")
        (folder / "command.log").write_text(text)
    for sample in range(1, samples + 1):
        folder = base / "spread" / "spec" / "transfer_op" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        gap = 250.0 if sample == unsettled else 0.2
        (folder / "run.log").write_text(f"vref_mv = {268 + (1 if sample % 2 else -1):.4f}\nsettle_gap_mv = {gap}\n")


def test_record_known_answer(tmp_path):
    print("writing the record from three budget runs and thirty samples of plus and minus 1 mV")
    write_runs(tmp_path)
    (tmp_path / "doc").mkdir()
    kbudget.write_record(tmp_path / "budget", tmp_path / "spread", doc=tmp_path / "doc")
    rows = {line.split(",")[0]: line.split(",") for line in (tmp_path / "doc" / "kbudget.csv").read_text().splitlines()
            if not line.startswith("#")}
    diode = rows["core mirror diode device"]
    assert float(diode[2]) == pytest.approx(0.5, abs=1e-4)
    assert float(diode[1]) == pytest.approx(0.5 * 300.15 / 273.15, abs=1e-4)
    assert float(diode[4]) == pytest.approx(1.0, abs=0.01) and diode[5] == "yes"
    assert rows["R1:R2"][4] == "0.00" and rows["R1:R2"][5] == "no"
    others = len(kbudget.GROUPS) - 2
    assert float(rows["all but R1:R2"][2]) == pytest.approx(math.sqrt(0.25 + others * 1e-4), abs=1e-4)
    assert float(rows["all groups"][2]) == pytest.approx(math.sqrt(0.25 + others * 1e-4 + 0.01), abs=1e-4)
    assert float(rows["transfer_op 30 samples"][2]) == pytest.approx(100 * math.sqrt(30 / 29) / 268, abs=1e-4)
    assert "core mirror diode device, 0.500 %" in (tmp_path / "doc" / "kbudget.rst").read_text()


@pytest.mark.parametrize("case", ["temperature", "garbled", "samples", "unsettled"])
def test_record_incomplete_or_garbled_fails(tmp_path, case):
    print(f"refusing a record whose runs are incomplete or garbled: {case}")
    if case == "temperature":
        write_runs(tmp_path, temperatures=(0, 27))
    elif case == "garbled":
        write_runs(tmp_path, garble=70)
    elif case == "samples":
        write_runs(tmp_path, samples=29)
    else:
        write_runs(tmp_path, unsettled=15)
    (tmp_path / "doc").mkdir()
    with pytest.raises(ValueError):
        kbudget.write_record(tmp_path / "budget", tmp_path / "spread", doc=tmp_path / "doc")
    assert not (tmp_path / "doc" / "kbudget.csv").exists()
