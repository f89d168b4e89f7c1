"""Device selection and margins of the saturation bench on known netlists and logs."""
import dataclasses
import importlib.util
import os
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("saturation", ROOT / "benches" / "saturation.py")
saturation = importlib.util.module_from_spec(spec)
spec.loader.exec_module(saturation)
BenchError = saturation.BenchError

SCHEMATIC = (CASES / "saturation_schematic.spice").read_text()
EXTRACTED = (CASES / "saturation_extracted.spice").read_text()
DRAWN = {cell: saturation.CELLS[cell] for cell in ("input_stage", "gain_mirror")}
DRAWN_RULES = tuple(rule for rule in saturation.RULES if rule.cell in DRAWN)


def names(groups):
    found = {group: sorted(device.name for device in devices) for group, devices in groups.items()}
    print(found)
    return found


def device(name, kind="pmos", group="regulator"):
    return saturation.Device(cell="regulator", name=name, model=f"sg13_lv_{kind}", kind=kind, gate="g",
                             channel=("d", "s"), group=group, role="case",
                             path=f"n.xfront_end.xregulator.{name}.nsg13_lv_{kind}")


def show_log(values):
    """An ngspice log of show blocks, laid out as ngspice prints them, for {path: (vds, vdss)}."""
    lines = ["No. of Data Rows : 1"]
    for path, (vds, vdss) in values.items():
        lines += [f"{saturation.MARKER} {path}", " PSP103VA: A simulator independent device loaded with OSDI",
                  f"     device {path[:21]:>21}", f"      model {path[2:23]:>21}",
                  f"        vds {vds:>21}", f"       vdss {vdss:>21}", ""]
    return "\n".join(lines + ["Note: Simulation executed from .control section "])


# Device selection

def test_schematic_devices():
    found = names(saturation.classify(SCHEMATIC))
    assert found == {
        "input_stage": sorted(["xmcg", "xms0", "xms[2]", "xms[1]", "xmc0", "xms2", "xmot", "xmoa", "xmob", "xmpr",
                               "xmft", "xmfa", "xmfb"]),
        "gain_mirror": sorted(["xma0", "xma[1]", "xmc0", "xmc[1]", "xmr1", "xmr2"]),
        "regulator": sorted(["xmp0", "xmp1", "xmp2", "xmn1", "xmn2", "xmn3", "xmn4", "xmp3", "xmp4", "xmp5", "xmp6"]),
        "dac": sorted(["xmr[2]", "xmr[1]", "xmu0", "xmu1[1]", "xmu1[0]", "xmn[1]", "xmt4", "xmhp"]),
    }


def test_schematic_roles_and_paths():
    groups = saturation.classify(SCHEMATIC)
    by_name = {(device.cell, device.name): device for devices in groups.values() for device in devices}
    unit = by_name[("threshold_dac", "xmu1[1]")]
    print(unit)
    assert unit.path == "n.xfront_end.xthreshold_dac.xmu1[1].nsg13_lv_pmos"
    assert unit.role == "reference and unit source"
    assert by_name[("gain_mirror", "xmr2")].role == "cascode-bias replica"
    assert by_name[("gain_mirror", "xmc0")].role == "mirror cascode"
    assert by_name[("input_stage", "xms[1]")].channel == ("sink", "vss")
    assert by_name[("input_stage", "xmcg")].path == "n.xfront_end.xinput_stage.xmcg.nsg13_lv_nmos"


def test_extracted_devices():
    found = names(saturation.classify(EXTRACTED, DRAWN_RULES, DRAWN))
    assert found == {
        "input_stage": sorted(["x2", "x4", "x13", "x19", "x24", "x30", "x31", "x33", "x34", "x36"]),
        "gain_mirror": sorted(["x3", "x5", "x6", "x7", "x10", "x52", "x68"]),
    }


def test_extracted_nets_are_base_names():
    groups = saturation.classify(EXTRACTED, DRAWN_RULES, DRAWN)
    by_name = {device.name: device for devices in groups.values() for device in devices}
    print(by_name["x24"], by_name["x68"], sep="\n")
    assert saturation.base("sink__a_n9338_n680t4") == "sink"
    assert saturation.base("in__label5xt10") == "in"
    assert saturation.base("replica") == "replica"
    assert by_name["x24"].channel == ("in", "drain") and by_name["x24"].role == "common gate"
    assert by_name["x4"].channel == ("vss", "sink")
    assert by_name["x68"].channel == ("replica", "vcas") and by_name["x68"].role == "cascode-bias replica"
    assert by_name["x6"].role == "mirror cascode"
    assert by_name["x52"].path == "n.xfront_end.xgain_mirror.x52.nsg13_lv_pmos"


def test_role_without_device_fails():
    text = "\n".join(line for line in SCHEMATIC.splitlines() if not line.startswith("XMCG "))
    with pytest.raises(BenchError, match="common gate") as error:
        saturation.classify(text)
    print(error.value)


def test_dac_with_diodes_only_fails():
    text = "\n".join(line for line in SCHEMATIC.splitlines()
                     if not line.startswith(("XMR[", "XMU", "XMHP")))
    with pytest.raises(BenchError, match="reference and unit source") as error:
        saturation.classify(text)
    print(error.value)


def test_missing_cell_fails():
    text = SCHEMATIC.replace(".subckt gain_mirror", ".subckt gain_mirror_old")
    with pytest.raises(BenchError, match="no subcircuit gain_mirror") as error:
        saturation.classify(text)
    print(error.value)


def test_mos_with_three_nets_fails():
    text = SCHEMATIC.replace("XMN1 fold_a iref vss vss", "XMN1 fold_a iref vss")
    with pytest.raises(BenchError, match="xmn1 has 3 nets") as error:
        saturation.classify(text)
    print(error.value)


def test_show_lines():
    groups = saturation.classify(SCHEMATIC)
    lines = saturation.show_lines(groups)
    print(lines[:4])
    assert len(lines) == 2 * sum(len(devices) for devices in groups.values())
    assert 'echo "saturation device n.xfront_end.xthreshold_dac.xmu1[0].nsg13_lv_pmos"' in lines
    assert "show n.xfront_end.xthreshold_dac.xmu1[0].nsg13_lv_pmos : vds vdss" in lines


# Readings and margins

def test_log_from_the_channel():
    groups = {
        "input_stage": [dataclasses.replace(device("x19", "nmos", "input_stage"),
                                            path="n.xfront_end.xinput_stage.x19.nsg13_lv_nmos")],
        "gain_mirror": [dataclasses.replace(device("x52", group="gain_mirror"),
                                            path="n.xfront_end.xgain_mirror.x52.nsg13_lv_pmos")],
        "regulator": [device("xmp3")],
        "dac": [dataclasses.replace(device("xmu5[31]", group="dac"),
                                    path="n.xfront_end.xthreshold_dac.xmu5[31].nsg13_lv_pmos")],
    }
    log = (CASES / "saturation_show.log").read_text()
    saturation.converged(log, "case")
    worst = saturation.margins(groups, saturation.readings(log, groups))
    lines = saturation.report(groups, worst)
    print("\n".join(lines))
    assert worst["input_stage"].volts == pytest.approx(0.396046 - 0.120857, abs=1e-9)
    assert worst["gain_mirror"].volts == pytest.approx(0.192789 - 0.266798, abs=1e-9)
    assert worst["regulator"].volts == pytest.approx(0.150803 - 0.184168, abs=1e-9)
    assert worst["dac"].volts == pytest.approx(0.646033 - 0.180137, abs=1e-9)
    assert worst["margin"].device.name == "x52"
    assert "margin_mv = -74.009" in lines
    assert "regulator_margin_mv = -33.365" in lines
    assert "dac_devices = 1" in lines


@pytest.mark.parametrize("sign", [1, -1])
def test_pmos_sign(sign):
    groups = {"regulator": [device("xmp3"), device("xmp5")]}
    values = {groups["regulator"][0].path: (sign * 0.150803, sign * 0.184168),
              groups["regulator"][1].path: (sign * 0.400000, sign * 0.150000)}
    worst = saturation.margins(groups, saturation.readings(show_log(values), groups))
    print(sign, worst["regulator"])
    assert worst["regulator"].device.name == "xmp3"
    assert worst["regulator"].volts == pytest.approx(-0.033365, abs=1e-9)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_either_order(order):
    margins = {"a": (0.300, 0.100), "b": (0.300, 0.250)}
    groups = {"regulator": [device(f"xm{name}") for name in order],
              "dac": [device(f"xq{name}", group="dac") for name in order]}
    values = {}
    for group in groups.values():
        for item in group:
            values[item.path] = margins[item.name[-1]]
    values[groups["dac"][order.index("b")].path] = (0.300, 0.290)
    worst = saturation.margins(groups, saturation.readings(show_log(values), groups))
    print(order, {key: (margin.device.name, round(margin.volts, 6)) for key, margin in worst.items()})
    assert worst["regulator"].device.name == "xmb"
    assert worst["regulator"].volts == pytest.approx(0.050, abs=1e-9)
    assert worst["dac"].device.name == "xqb"
    assert worst["margin"].device.name == "xqb"
    assert worst["margin"].volts == pytest.approx(0.010, abs=1e-9)


def test_missing_vdss_fails():
    groups = {"regulator": [device("xmp3")]}
    with pytest.raises(BenchError, match="vdss reads '\\?+', not a number") as error:
        saturation.readings((CASES / "saturation_no_vdss.log").read_text(), groups)
    print(error.value)


def test_unknown_device_fails():
    groups = {"regulator": [device("xmp3")]}
    with pytest.raises(BenchError, match="found no device") as error:
        saturation.readings((CASES / "saturation_no_device.log").read_text(), groups)
    print(error.value)


def test_device_without_reading_fails():
    groups = {"regulator": [device("xmp3"), device("xmp4")]}
    log = show_log({groups["regulator"][0].path: (0.15, 0.18)})
    with pytest.raises(BenchError, match="no reading of n.xfront_end.xregulator.xmp4") as error:
        saturation.readings(log, groups)
    print(error.value)


def test_garbled_values_fail():
    groups = {"regulator": [device("xmp3")]}
    for vds, vdss, message in [("0.15", "nan", "vdss is nan"), ("0,15", "0.18", "vds reads '0,15'")]:
        log = show_log({groups["regulator"][0].path: (vds, vdss)})
        with pytest.raises(BenchError, match=message) as error:
            saturation.readings(log, groups)
        print(error.value)
    log = show_log({groups["regulator"][0].path: (0.15, 0.18)}).replace("vdss", "vdsx")
    with pytest.raises(BenchError, match="no vdss") as error:
        saturation.readings(log, groups)
    print(error.value)


def test_empty_group_fails():
    with pytest.raises(BenchError, match="no device in group dac") as error:
        saturation.margins({"regulator": [device("xmp3")], "dac": []}, {device("xmp3").path: (0.3, 0.1)})
    print(error.value)


def test_failed_operating_point_fails():
    saturation.converged((CASES / "saturation_show.log").read_text(), "case")
    with pytest.raises(BenchError, match="fell back to a transient one") as error:
        saturation.converged((CASES / "saturation_transient_op.log").read_text(), "case")
    print(error.value)
    with pytest.raises(BenchError, match="no operating point") as error:
        saturation.converged("Error: circuit not parsed.\n", "case")
    print(error.value)


# Readings through ngspice

PSP_RULES = (
    saturation.rule("nmos", "case", "pair", "nmos", "gn"),
    saturation.rule("pmos", "case", "pair", "pmos", "gp"),
)


def kit_files(folder):
    """Header and ngspice start-up file for the kit's typical MOS models."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (kit / "osdi" / "psp103.osdi").is_file(), f"no PSP model under {kit}"
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {kit}/osdi/psp103.osdi\n")
    header = folder / "header.spice"
    header.write_text(f".lib {kit}/models/cornerMOSlv.lib mos_tt\n.temp 27\n")
    return header


def test_readings_through_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = kit_files(tmp_path)
    print("operating point of six kit devices in ngspice")
    groups, worst = saturation.measure(CASES / "saturation_psp.sp", header, CASES / "saturation_psp.spice",
                                       tmp_path, PSP_RULES, {"pair": "xtop.xcell"})
    values = saturation.readings((tmp_path / "saturation.log").read_text(), groups)
    for path, (vds, vdss) in values.items():
        print(f"{path}: vds {vds:.6g}, vdss {vdss:.6g}")
    paths = {device.name: device.path for devices in groups.values() for device in devices}

    # Vds is set by the sources, in either terminal order
    assert values[paths["xmn[1]"]][0] == pytest.approx(0.6, abs=1e-6)
    assert values[paths["xmn[2]"]] == pytest.approx(values[paths["xmn[1]"]], abs=1e-6)
    assert values[paths["xmp[2]"]] == pytest.approx(values[paths["xmp[1]"]], abs=1e-6)
    assert abs(values[paths["xmp[1]"]][0]) == pytest.approx(0.6, abs=1e-6)
    assert abs(values[paths["xmq"]][0]) == pytest.approx(0.05, abs=1e-6)

    # The triode devices are the worst, with a negative margin
    assert worst["nmos"].device.name == "xmt" and worst["nmos"].volts < 0
    assert worst["pmos"].device.name == "xmq" and worst["pmos"].volts < 0
    assert saturation.margins({"nmos": groups["nmos"][:2]}, values)["nmos"].volts > 0.1


def test_wrong_instance_through_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = kit_files(tmp_path)
    with pytest.raises(BenchError, match="found no device n.xtop.xother") as error:
        saturation.measure(CASES / "saturation_psp.sp", header, CASES / "saturation_psp.spice",
                           tmp_path, PSP_RULES, {"pair": "xtop.xother"})
    print(error.value)
