"""Known answers for the wire bench's current check, on small drawings and on the drawn core."""

import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wires  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "wires"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / wires.TECH_LEF
CORE_GDS = ROOT / "build/layout/caetia_core.gds"
CORE_RECORDS = ROOT / "build/layout/caetia_core.wires"

M1, VIA, M2, M3 = (68, 20), (68, 44), (69, 20), (70, 20)
BARS = [(M1, (0, 0, 10, 1)), (M1, (0, 3, 10, 4))]
LABELS = [("a", (68, 5), (1, 0.5)), ("b", (68, 5), (1, 3.5))]


def limits():
    return {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8, "m5": 10.17,
            "mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}


def draw(path, shapes, labels=LABELS, cell="tiny"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for text, (layer, datatype), (x, y) in labels:
        top.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def records(path, lines=(), base="tiny.wires"):
    path.write_text((CASES / base).read_text() + "".join(line + "\n" for line in lines))
    return path


def run(tmp_path, shapes=(), lines=(), labels=LABELS, currents=None, base="tiny.wires"):
    gds = draw(tmp_path / "tiny.gds", BARS + list(shapes), labels)
    table = records(tmp_path / "tiny.wires", lines, base)
    return wires.check("tiny", gds, table, CASES / "tiny.spice", currents or {0: {"x1": 1.0}}, limits())


def via(x, y):
    return VIA, (x - 0.13, y - 0.13, x + 0.13, y + 0.13)


# kit limits

def test_kit_limits():
    assert wires.read_limits(KIT_LEF) == pytest.approx(limits())


def test_missing_lef_fails(tmp_path):
    with pytest.raises(wires.WireError):
        wires.read_limits(tmp_path / "nokit.tlef")


def test_lef_without_a_layer_fails(tmp_path):
    (tmp_path / "cut.tlef").write_text(KIT_LEF.read_text().replace("LAYER via3", "LAYER via3x"))
    with pytest.raises(wires.WireError, match="via3"):
        wires.read_limits(tmp_path / "cut.tlef")


# width and cut count

@pytest.mark.parametrize("shapes, box, width", [
    ([(0, 0, 10, 1)], (0, 0, 10, 1), 1.0),
    ([(0, 0, 1, 10)], (0, 0, 1, 10), 1.0),
    ([(0, 0, 4, 1), (4, 0, 6, 0.4), (6, 0, 10, 1)], (0, 0, 10, 1), 0.4),
    ([(0, 0, 7, 1), (7, 0.6, 9, 1), (9, 0, 10, 1)], (0, 0, 10, 1), 0.4),
    ([(0, 0, 10, 0.8), (0, 1.2, 10, 2), (0, 0.8, 3, 1.2), (7, 0.8, 10, 1.2)], (0, 0, 10, 2), 1.6),
    ([(0, 0, 6, 1), (5, 0.5, 10, 1.5)], (0, 0, 10, 1.5), 1.0),
    ([(0, 0, 10, 3)], (0, 1, 10, 2), 1.0),
    ([(0, 0, 10, 1), (4, 0, 5, 6)], (0, 0, 10, 1), 1.0),
    ([(0, 0, 8, 1)], (0, 0, 10, 1), 0.0),
])
def test_narrowest_width(tmp_path, shapes, box, width):
    gds = draw(tmp_path / "width.gds", [(M1, shape) for shape in shapes], labels=[("a", (68, 5), (0.2, 0.2))])
    drawing = wires.Drawing(gds, "tiny")
    net = drawing.under("m1", box).pop()
    assert drawing.width(net, "m1", box) == pytest.approx(width, abs=1e-9)


def test_cut_count(tmp_path):
    cuts = [via(x, y) for x in (1, 1.5, 2) for y in (0.3, 0.7)] + [via(5, 0.5)]
    gds = draw(tmp_path / "cuts.gds", [(M1, (0, 0, 6, 1))] + cuts, labels=[("a", (68, 5), (0.2, 0.2))])
    drawing = wires.Drawing(gds, "tiny")
    net = drawing.under("via", (0.8, 0.1, 2.2, 0.9)).pop()
    assert drawing.cut_count(net, "via", (0.8, 0.1, 2.2, 0.9)) == 6
    assert drawing.cut_count(net, "via", (0.8, 0.1, 5.2, 0.9)) == 7
    assert drawing.cut_count(net, "via", (0.8, 0.1, 2.0, 0.9)) == 4


# the check on a small drawing

def test_tiny_cell_passes(tmp_path):
    rows, uncovered, nets = run(tmp_path)
    assert [(row[1].net, row[2]) for row in rows] == [("a", 1.0), ("b", 1.0)]
    assert rows[0][0] == pytest.approx(1.0 / 2.8)
    assert uncovered == []
    assert nets == {0: pytest.approx({"a": 1.0, "b": 1.0})}


def test_a_narrow_bar_is_overloaded(tmp_path):
    gds = draw(tmp_path / "tiny.gds", [(M1, (0, 0, 10, 0.3)), (M1, (0, 3, 10, 4))])
    table = records(tmp_path / "tiny.wires", base="tiny.wires")
    table.write_text(table.read_text().replace("0 0 10 1", "0 0 10 0.3"))
    rows, _, _ = wires.check("tiny", gds, table, CASES / "tiny.spice", {0: {"x1": 1.0}}, limits())
    assert rows[0][1].net == "a"
    assert rows[0][2] == pytest.approx(0.3)
    assert rows[0][0] == pytest.approx(1.0 / 0.84)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_row_comes_first_in_both_orders(tmp_path, order):
    lines = ["wire a m2 mn 2 2 0 8 1", "wire a m2 mn 1 2 0 8 1"][::order]
    shapes = [(M2, (2, 0, 8, 1)), via(3, 0.5)]
    rows, _, _ = run(tmp_path, shapes, lines + ["cuts a via mn 1 2.87 0.37 3.13 0.63"])
    assert rows[0][1].layer == "via"
    assert rows[0][0] == pytest.approx(1.0 / 0.29)
    second = [row for row in rows if row[1].layer == "m2"]
    assert second[0][1].share == 1
    assert second[0][0] == pytest.approx(1.0 / 2.8)
    assert second[1][0] == pytest.approx(0.5 / 2.8)


def test_an_uncovered_shape_is_caught(tmp_path):
    rows, uncovered, _ = run(tmp_path, [(M1, (10, 0.2, 12, 0.8))])
    assert uncovered == [("m1", "a", (10.0, 0.2, 12.0, 0.8))]


def test_a_cuts_box_covers_its_landing_metal(tmp_path):
    """The pad reaches 0.18 um past the cut on the left and 0.12 um above it, within the 0.2 um allowed."""
    shapes = [(M2, (2, 0, 8, 1.3)), via(3, 1.05)]
    lines = ["wire a m2 mn 1 2 0 8 1.3", "cuts a via mn 1 2.87 0.92 3.13 1.18"]
    _, uncovered, _ = run(tmp_path, shapes + [(M1, (2.69, 0.9, 3.3, 1.3))], lines)
    assert uncovered == []
    _, uncovered, _ = run(tmp_path, shapes + [(M1, (2.6, 0.9, 3.3, 1.45))], lines)
    assert [(layer, net) for layer, net, _ in uncovered] == [("m1", "a")]


def test_shapes_of_a_net_without_current_need_no_record(tmp_path):
    shapes = [(M1, (0, 6, 10, 7))]
    _, uncovered, _ = run(tmp_path, shapes, labels=LABELS + [("g", (68, 5), (1, 6.5))])
    assert uncovered == []


def test_a_body_record_that_breaks_its_net_is_refused(tmp_path):
    lines = ["wire a m1 body 1 4 0 6 1"]
    table = (CASES / "tiny.wires").read_text().replace("wire a m1 mn 1 0 0 10 1", "wire a m1 mn 1 0 0 4 1\n"
                                                      "wire a m1 mn 1 6 0 10 1")
    (tmp_path / "split.wires").write_text(table)
    with pytest.raises(wires.WireError, match="body records of a carry"):
        run(tmp_path, lines=lines, base=tmp_path / "split.wires")


def test_a_body_record_beside_a_bridge_is_accepted(tmp_path):
    table = (CASES / "tiny.wires").read_text().replace("wire a m1 mn 1 0 0 10 1", "wire a m1 mn 1 0 0 4 1\n"
                                                      "wire a m1 mn 1 6 0 10 1")
    (tmp_path / "split.wires").write_text(table)
    shapes = [(M2, (2, 0, 8, 1)), via(3, 0.5), via(7, 0.5)]
    lines = ["wire a m1 body 1 4 0 6 1", "wire a m2 mn 1 2 0 8 1", "cuts a via mn 1 2.87 0.37 3.13 0.63",
             "cuts a via mn 1 6.87 0.37 7.13 0.63"]
    rows, uncovered, _ = run(tmp_path, shapes, lines, base=tmp_path / "split.wires")
    assert uncovered == []
    assert all(row[1].carrier != "body" for row in rows)


def test_a_record_on_a_net_of_another_name_fails(tmp_path):
    with pytest.raises(wires.WireError, match="names that net a"):
        run(tmp_path, lines=["wire b m1 mn 1 0 0 3 1"])


def test_a_name_that_the_netlist_lacks_fails(tmp_path):
    with pytest.raises(wires.WireError, match="zz is not a net"):
        run(tmp_path, [(M1, (0, 6, 10, 7))], ["wire zz m1 net 1 0 6 10 7"])


def test_one_name_on_two_nets_fails(tmp_path):
    with pytest.raises(wires.WireError, match="2 separate nets"):
        run(tmp_path, [(M1, (0, 6, 10, 7))], ["wire a m1 net 1 0 6 10 7"])


def test_a_box_on_two_nets_fails(tmp_path):
    with pytest.raises(wires.WireError, match="2 nets"):
        run(tmp_path, lines=["wire a m1 net 1 0 0 10 4"])


def test_a_box_on_nothing_fails(tmp_path):
    with pytest.raises(wires.WireError, match="no m2 shape"):
        run(tmp_path, lines=["wire a m2 net 1 0 0 10 1"])


def test_a_current_carrying_net_without_records_fails(tmp_path):
    table = (CASES / "tiny.wires").read_text().replace("wire b m1 mn 1 0 3 10 4\n", "")
    (tmp_path / "no_b.wires").write_text(table)
    with pytest.raises(wires.WireError, match="b carries DC current"):
        run(tmp_path, base=tmp_path / "no_b.wires")


@pytest.mark.parametrize("line", ["wire a m1 mn 1 0 0 10", "wire a m1 mn 0 0 0 10 1", "wire a m1 mn 1 10 0 0 1",
                                  "wire a via mn 1 0 0 10 1", "cuts a m1 mn 1 0 0 10 1", "wire a m1 nobody 1 0 0 10 1",
                                  "wire a m1 mn+nobody 1 0 0 10 1", "strap a m1 mn 1 0 0 10 1",
                                  "wire a m1 mn 1 0 0 10 wide", "wire a m1 mn 1.5 0 0 10 1",
                                  "wire g m1 mn 1 0 6 10 7"])
def test_garbled_records_fail(tmp_path, line):
    with pytest.raises(wires.WireError):
        wires.read_records(records(tmp_path / "tiny.wires", [line]))


def test_garbled_records_file_fails():
    with pytest.raises(wires.WireError, match="garbled.wires:4"):
        wires.read_records(CASES / "garbled.wires")


def test_missing_records_fail(tmp_path):
    gds = draw(tmp_path / "tiny.gds", BARS)
    with pytest.raises(wires.WireError, match="missing"):
        wires.check("tiny", gds, tmp_path / "tiny.wires", CASES / "tiny.spice", {0: {"x1": 1.0}}, limits())


def test_missing_gds_fails(tmp_path):
    with pytest.raises(wires.WireError, match="missing"):
        wires.check("tiny", tmp_path / "tiny.gds", CASES / "tiny.wires", CASES / "tiny.spice", {0: {"x1": 1.0}},
                    limits())


def test_a_gds_without_the_cell_fails(tmp_path):
    gds = draw(tmp_path / "other.gds", BARS, cell="other")
    with pytest.raises(wires.WireError, match="no cell tiny"):
        wires.check("tiny", gds, CASES / "tiny.wires", CASES / "tiny.spice", {0: {"x1": 1.0}}, limits())


def test_a_garbled_gds_fails(tmp_path):
    (tmp_path / "tiny.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(wires.WireError):
        wires.Drawing(tmp_path / "tiny.gds", "tiny")


# currents over the trim codes

def two_devices(tmp_path):
    (tmp_path / "two.spice").write_text(".subckt tiny a b g h\n"
                                        "x1 a g b b sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"
                                        "x2 a h b b sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.ends tiny\n")
    (tmp_path / "two.wires").write_text("device mn nfet_01v8 0.5 g a b\ndevice mh nfet_01v8 0.5 h a b\n"
                                        "wire a m1 mn+mh 1 0 0 10 1\nwire b m1 net 1 0 3 10 4\n")
    return tmp_path / "two.spice", tmp_path / "two.wires"


@pytest.mark.parametrize("first, second", [(1.0, 0.2), (0.2, 1.0)])
def test_nets_are_summed_per_code(tmp_path, first, second):
    """Each device's worst code alone would give 2 mA; at either code the two carry 1.2 mA."""
    netlist, table = two_devices(tmp_path)
    gds = draw(tmp_path / "tiny.gds", BARS)
    currents = {0: {"x1": first, "x2": second}, 31: {"x1": second, "x2": first}}
    rows, _, nets = wires.check("tiny", gds, table, netlist, currents, limits())
    assert [row[3] for row in rows] == pytest.approx([1.2, 1.2])
    assert nets[0]["b"] == pytest.approx(1.2) and nets[31]["b"] == pytest.approx(1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_code_is_picked_in_both_orders(tmp_path, order):
    netlist, table = two_devices(tmp_path)
    gds = draw(tmp_path / "tiny.gds", BARS)
    codes = [(0, {"x1": 0.3, "x2": 0.2}), (31, {"x1": 0.9, "x2": 0.6})][::order]
    rows, _, _ = wires.check("tiny", gds, table, netlist, dict(codes), limits())
    assert [(row[3], row[5]) for row in rows] == [(pytest.approx(1.5), 31), (pytest.approx(1.5), 31)]


# operating point readings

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


def test_cell_devices_follow_continuations_and_skip_resistors(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    devices = wires.cell_devices(tmp_path / "core.spice", "caetia_core")
    assert [device[0] for device in devices] == ["x0", "x1", "x2", "x3"]
    assert devices[2] == ("x2", "drvp", "ib_fda", "avss", "nfet_01v8", 0.5)
    assert wires.netlist_names(tmp_path / "core.spice", "caetia_core") == {"avdd", "avss", "drvp", "ib_fda", "o1p"}


def test_netlist_without_the_cell_fails(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST.replace("caetia_core", "other"))
    with pytest.raises(wires.WireError):
        wires.cell_devices(tmp_path / "core.spice", "caetia_core")
    with pytest.raises(wires.WireError):
        wires.netlist_names(tmp_path / "core.spice", "caetia_core")


def test_net_currents_of_a_branch(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    nets = wires.net_currents(wires.cell_devices(tmp_path / "core.spice", "caetia_core"), CURRENTS)
    assert nets == pytest.approx({"drvp": 2.4, "avdd": 2.4, "avss": 2.4})


def readings(values):
    lines = []
    for name, model, current, vds in values:
        lines.append(f"@m.xdut.xcore.{name}.msky130_fd_pr__{model}[id] = {current:e}")
        lines.append(f"@m.xdut.xcore.{name}.msky130_fd_pr__{model}[vds] = {vds:e}")
    return "\n".join(lines)


def test_current_direction_follows_the_drain_voltage(tmp_path):
    """As ngspice prints them: |id| whatever the orientation, vds with the PMOS's sign flipped."""
    (tmp_path / "core.spice").write_text(NETLIST)
    devices = wires.cell_devices(tmp_path / "core.spice", "caetia_core")
    log = readings([("x0", "pfet_01v8_lvt", 1.2e-3, 0.9), ("x1", "pfet_01v8_lvt", 1.2e-3, -0.9),
                    ("x2", "nfet_01v8", 1.2e-3, 0.9), ("x3", "nfet_01v8", 1.2e-3, -0.9)])
    values = wires.read_currents(log, devices)
    assert values == pytest.approx({name: 1e-3 * value for name, value in CURRENTS.items()})


def test_current_readings_must_cover_every_device(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    devices = wires.cell_devices(tmp_path / "core.spice", "caetia_core")
    log = readings([("x0", "pfet_01v8_lvt", 1e-3, 0.5), ("x1", "pfet_01v8_lvt", 1e-3, 0.5),
                    ("x2", "nfet_01v8", 1e-3, 0.5)])
    with pytest.raises(wires.WireError, match="x3"):
        wires.read_currents(log, devices)
    with pytest.raises(wires.WireError, match="x3"):
        wires.read_currents(log + "\n@m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8[id] = 1e-3", devices)
    with pytest.raises(wires.WireError, match="x0"):
        wires.read_currents(log.replace("xdut.xcore", "xdut.xbias"), devices)


def test_a_device_that_is_not_drawn_fails(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    drawn = {"mp": ("pfet_01v8_lvt", 0.35, "o1n", frozenset(("drvp", "avdd")))}
    with pytest.raises(wires.WireError, match="mp"):
        wires.carrier_currents(drawn, wires.cell_devices(tmp_path / "core.spice", "caetia_core"), CURRENTS)


# the drawn core with one supply spine narrowed

def core_case(tmp_path):
    """The drawn core's records with a netlist of its drawn devices, each carrying nothing, and one
    undrawn load of 7.3 mA from avdd to avss, the supply current at 1.62 V of the worst corner."""
    if not CORE_GDS.is_file() or not CORE_RECORDS.is_file():
        pytest.fail(f"{CORE_GDS} and its records are missing; make layout builds them")
    drawn, table = wires.read_records(CORE_RECORDS)
    lines = [".subckt caetia_core avdd avss", "xload avdd 0 avss avss sky130_fd_pr__nfet_01v8 w=1 l=1"]
    for index, (name, (model, length, gate, ends)) in enumerate(sorted(drawn.items())):
        a, b = sorted(ends) * (2 if len(ends) == 1 else 1)
        lines.append(f"x{index} {a} {gate} {b} {b} sky130_fd_pr__{model} w=1 l={length}")
    for index, net in enumerate(sorted({record.net for record in table})):
        lines.append(f"r{index} {net} avss 1k")
    (tmp_path / "core.spice").write_text("\n".join(lines + [".ends caetia_core"]) + "\n")
    currents = {name: 0.0 for name, *_ in wires.cell_devices(tmp_path / "core.spice", "caetia_core")}
    currents["xload"] = 7.3
    spine = min((record for record in table if record.kind == "wire" and record.net == "avss"
                 and record.layer == "m3" and record.carrier == "net"
                 and record.box[3] - record.box[1] > 20 * (record.box[2] - record.box[0])),
                key=lambda record: record.box[0])
    return tmp_path / "core.spice", {0: currents}, spine


def narrowed_copy(path, spine, width):
    layout = db.Layout()
    layout.read(str(CORE_GDS))
    top = layout.cell("caetia_core")
    shapes = top.shapes(layout.layer(*M3))
    x1, y1, x2, y2 = (round(value / layout.dbu) for value in spine.box)
    middle, half = (x1 + x2) // 2, round(width / layout.dbu / 2)
    cut = db.Region(db.Box(x1, y1, x2, y2)) - db.Region(db.Box(middle - half, y1, middle + half, y2))
    kept = db.Region(shapes) - cut
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(path))
    return path


def test_a_narrowed_supply_spine_fails(tmp_path):
    netlist, currents, spine = core_case(tmp_path)
    rows, _, _ = wires.check("caetia_core", CORE_GDS, CORE_RECORDS, netlist, currents, limits())
    assert sum(1 for row in rows if row[0] > 1) == 0
    drawn = [row for row in rows if row[1] == spine][0]
    assert drawn[2] == pytest.approx(spine.box[2] - spine.box[0])

    copy = narrowed_copy(tmp_path / "narrow.gds", spine, 0.5)
    rows, _, _ = wires.check("caetia_core", copy, CORE_RECORDS, netlist, currents, limits())
    overloaded = [row for row in rows if row[0] > 1]
    assert [row[1] for row in overloaded] == [spine]
    assert overloaded[0][2] == pytest.approx(0.5)
    assert overloaded[0][0] == pytest.approx(7.3 / (0.5 * 6.8))


# the command line

def test_the_bench_fails_without_signoff_settings(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wires.main([]) == 2


def test_a_cell_without_a_known_instance_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "tiny.spice"))
    assert wires.main(["--cell", "tiny", "--records", str(CASES / "tiny.wires")]) == 1
    assert "no instance of tiny" in (tmp_path / "wires_report.txt").read_text()
