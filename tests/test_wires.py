"""Known answers for the wire bench's current check."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wires  # noqa: E402

KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / wires.TECH_LEF

# an output branch of two fingers each way, the second finger drawn with its ends swapped
NETLIST = """* two-finger output branch
.subckt caetia_core avdd avss drvp ib_fda o1p
X0 drvp o1p avdd avdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=7.5 l=0.35
X1 avdd o1p drvp avdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=7.5 l=0.35
X2 drvp ib_fda avss avss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=9
+ l=0.5
X3 avss ib_fda drvp avss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=9 l=0.5
X4 o1p avss sky130_fd_pr__res_high_po_0p35 l=10
.ends caetia_core
"""

# milliamperes into each drain: the PMOS fingers source 1.2 mA each into drvp, the NMOS fingers sink it
CURRENTS = {"x0": -1.2, "x1": 1.2, "x2": 1.2, "x3": -1.2}

WIRES = """# output branch
device mp pfet_01v8_lvt 0.35 o1p drvp avdd
device mn nfet_01v8 0.5 ib_fda drvp avss
wire drvp m2 1.0 mp 1      # 2.4 mA against 2.8
wire drvp m2 0.5 mn 1      # 2.4 mA against 1.4
cuts drvp via2 4 mn 2      # 1.2 mA against 1.92
wire avdd m3 1.5 net 1
"""


def limits():
    return {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8, "m5": 10.17,
            "mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}


def test_kit_limits():
    assert wires.read_limits(KIT_LEF) == pytest.approx(limits())


def test_missing_lef_fails(tmp_path):
    with pytest.raises(wires.WireError):
        wires.read_limits(tmp_path / "nokit.tlef")


def test_lef_without_a_layer_fails(tmp_path):
    text = KIT_LEF.read_text().replace("LAYER via3", "LAYER via3x")
    (tmp_path / "cut.tlef").write_text(text)
    with pytest.raises(wires.WireError, match="via3"):
        wires.read_limits(tmp_path / "cut.tlef")


def test_core_devices_follow_continuations_and_skip_resistors(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    devices = wires.core_devices(tmp_path / "core.spice")
    assert [device[0] for device in devices] == ["x0", "x1", "x2", "x3"]
    assert devices[2] == ("x2", "drvp", "ib_fda", "avss", "nfet_01v8", 0.5)


def test_netlist_without_the_core_fails(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST.replace("caetia_core", "other"))
    with pytest.raises(wires.WireError):
        wires.core_devices(tmp_path / "core.spice")


def test_net_currents_of_a_branch(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    nets = wires.net_currents(wires.core_devices(tmp_path / "core.spice"), CURRENTS)
    assert nets["drvp"] == pytest.approx(2.4)
    assert nets["avdd"] == pytest.approx(2.4)
    assert nets["avss"] == pytest.approx(2.4)


def test_a_narrow_strap_is_overloaded(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    (tmp_path / "core.wires").write_text(WIRES)
    devices = wires.core_devices(tmp_path / "core.spice")
    layout, conductors = wires.read_wires(tmp_path / "core.wires")
    carriers = wires.carrier_currents(layout, devices, CURRENTS)
    assert {name: current for name, (_, current) in carriers.items()} == pytest.approx({"mp": 2.4, "mn": 2.4})
    rows = wires.judge(conductors, wires.net_currents(devices, CURRENTS), carriers, limits())
    uses = [round(row[0], 4) for row in rows]
    assert uses == [round(2.4 / 1.4, 4), round(2.4 / 2.8, 4), round(1.2 / 1.92, 4), round(2.4 / 10.2, 4)]
    assert sum(1 for row in rows if row[0] > 1) == 1


@pytest.mark.parametrize("first, second", [("1.0", "0.5"), ("0.5", "1.0")])
def test_the_worst_comes_first_in_both_orders(tmp_path, first, second):
    (tmp_path / "core.spice").write_text(NETLIST)
    text = WIRES.replace("m2 1.0 mp", f"m2 {first} mp").replace("m2 0.5 mn", f"m2 {second} mn")
    (tmp_path / "core.wires").write_text(text)
    devices = wires.core_devices(tmp_path / "core.spice")
    layout, conductors = wires.read_wires(tmp_path / "core.wires")
    rows = wires.judge(conductors, wires.net_currents(devices, CURRENTS),
                       wires.carrier_currents(layout, devices, CURRENTS), limits())
    assert rows[0][4] == 0.5
    assert rows[0][0] == pytest.approx(2.4 / 1.4)


def test_a_device_that_is_not_drawn_fails(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    (tmp_path / "core.wires").write_text(WIRES.replace("0.35 o1p drvp avdd", "0.35 o1n drvp avdd"))
    layout, _ = wires.read_wires(tmp_path / "core.wires")
    with pytest.raises(wires.WireError, match="mp"):
        wires.carrier_currents(layout, wires.core_devices(tmp_path / "core.spice"), CURRENTS)


@pytest.mark.parametrize("line", ["wire drvp m2 wide mp 1", "wire drvp m2 1.0 mp", "cuts drvp via2 4 nobody 1",
                                  "wire drvp m2 0 mp 1", "strap drvp m2 1.0 mp 1", "wire drvp m2 1.0 mp+nobody 1"])
def test_garbled_wire_lines_fail(tmp_path, line):
    (tmp_path / "core.wires").write_text(WIRES + line + "\n")
    with pytest.raises(wires.WireError):
        wires.read_wires(tmp_path / "core.wires")


def test_missing_wire_table_fails(tmp_path):
    with pytest.raises(wires.WireError):
        wires.read_wires(tmp_path / "core.wires")


def test_a_layer_without_a_limit_fails(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    (tmp_path / "core.wires").write_text(WIRES + "wire drvp li 0.17 mp 1\n")
    devices = wires.core_devices(tmp_path / "core.spice")
    layout, conductors = wires.read_wires(tmp_path / "core.wires")
    with pytest.raises(wires.WireError, match="li"):
        wires.judge(conductors, wires.net_currents(devices, CURRENTS),
                    wires.carrier_currents(layout, devices, CURRENTS), limits())


def readings(values):
    lines = []
    for name, model, current, vds in values:
        lines.append(f"@m.xdut.xcore.{name}.msky130_fd_pr__{model}[id] = {current:e}")
        lines.append(f"@m.xdut.xcore.{name}.msky130_fd_pr__{model}[vds] = {vds:e}")
    return "\n".join(lines)


def test_current_direction_follows_the_drain_voltage(tmp_path):
    """As ngspice prints them: |id| whatever the orientation, vds with the PMOS's sign flipped."""
    (tmp_path / "core.spice").write_text(NETLIST)
    devices = wires.core_devices(tmp_path / "core.spice")
    log = readings([("x0", "pfet_01v8_lvt", 1.2e-3, 0.9), ("x1", "pfet_01v8_lvt", 1.2e-3, -0.9),
                    ("x2", "nfet_01v8", 1.2e-3, 0.9), ("x3", "nfet_01v8", 1.2e-3, -0.9)])
    values = wires.read_currents(log, devices)
    assert values == pytest.approx({name: 1e-3 * value for name, value in CURRENTS.items()})


def test_current_readings_must_cover_every_device(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    devices = wires.core_devices(tmp_path / "core.spice")
    log = readings([("x0", "pfet_01v8_lvt", 1e-3, 0.5), ("x1", "pfet_01v8_lvt", 1e-3, 0.5),
                    ("x2", "nfet_01v8", 1e-3, 0.5)])
    with pytest.raises(wires.WireError, match="x3"):
        wires.read_currents(log, devices)
    with pytest.raises(wires.WireError, match="x3"):
        wires.read_currents(log + "\n@m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8[id] = 1e-3", devices)


def test_a_conductor_shared_by_several_devices(tmp_path):
    """mp and mn add; a second name for mp's own fingers (its other half) is not counted twice."""
    (tmp_path / "core.spice").write_text(NETLIST)
    text = WIRES + "device mp2 pfet_01v8_lvt 0.35 o1p avdd drvp\nwire drvp m2 1.0 mp+mn 1\nwire drvp m2 1.0 mp+mp2 1\n"
    (tmp_path / "core.wires").write_text(text)
    devices = wires.core_devices(tmp_path / "core.spice")
    layout, conductors = wires.read_wires(tmp_path / "core.wires")
    rows = wires.judge(conductors, wires.net_currents(devices, CURRENTS),
                       wires.carrier_currents(layout, devices, CURRENTS), limits())
    currents = sorted(round(row[7], 6) for row in rows if row[5] in ("mp+mn", "mp+mp2"))
    assert currents == [2.4, 4.8]
