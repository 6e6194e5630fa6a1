"""Tests of the mirror check on small cells drawn from tests/cases/mirror/shapes.txt."""

import os
import pathlib
import sys

import klayout.db as db
import pytest


sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import mirror_check  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "mirror"
DECK = CASES / "deck.lvs"


def draw(case, path):
    layers = mirror_check.deck_layers(DECK)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case)
    count = 0
    for line in (CASES / "shapes.txt").read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#") or fields[0] != case:
            continue
        layer = layout.layer(*layers[fields[1]])
        cell.shapes(layer).insert(db.DBox(*map(float, fields[2:6])))
        count += 1
    assert count, f"no shapes for {case}"
    layout.write(str(path))
    return str(path)


def table(case, tmp_path, **options):
    rows, axis = mirror_check.compare(draw(case, tmp_path / f"{case}.gds"),
                                      mirror_check.deck_layers(DECK), **options)
    return {row[0]: row[1:] for row in rows}, axis


def run(case, tmp_path, *options):
    return mirror_check.main([draw(case, tmp_path / f"{case}.gds"), "--deck", str(DECK), *options])


def test_mirrored_pair_gives_zero(tmp_path):
    rows, axis = table("mirrored", tmp_path)
    assert axis == pytest.approx(5.0)
    assert rows["met1"] == pytest.approx((4.0, 0.0, 0.0, 0.0))
    assert rows["met3"] == pytest.approx((8.0, 0.0, 0.0, 0.0))
    assert all(row[1] == 0 for row in rows.values())
    assert run("mirrored", tmp_path) == 0


@pytest.mark.parametrize("case, area", [("one_left", 4.0), ("one_right", 6.0)])
def test_one_sided_shape_is_caught_with_its_area(tmp_path, case, area):
    rows, _ = table(case, tmp_path)
    assert rows["met2"][1] == pytest.approx(area)
    assert rows["met1"][1] == 0
    assert run(case, tmp_path) == 1


def test_one_grid_step_is_not_forgiven(tmp_path):
    rows, _ = table("shifted", tmp_path)
    assert rows["met1"][1] == pytest.approx(0.005)
    assert run("shifted", tmp_path) == 1


def test_shape_in_the_region_is_not_counted(tmp_path):
    rows, _ = table("in_region", tmp_path, regions=[(1.5, 1.5, 4.5, 4.5)])
    assert rows["met2"][1:3] == pytest.approx((0.0, 4.0))
    assert run("in_region", tmp_path, "--region", "1.5", "1.5", "4.5", "4.5") == 0
    # a region that holds only part of the shape leaves the rest counted
    rows, _ = table("in_region", tmp_path, regions=[(1.5, 1.5, 3.0, 4.5)])
    assert rows["met2"][1:3] == pytest.approx((2.0, 2.0))
    assert run("in_region", tmp_path, "--region", "1.5", "1.5", "3.0", "4.5") == 1


def test_axis_band_is_printed_apart(tmp_path):
    rows, _ = table("at_axis", tmp_path)
    assert rows["met3"][1] == pytest.approx(1.5)
    rows, _ = table("at_axis", tmp_path, band=0.5)
    assert rows["met3"][1:] == pytest.approx((0.0, 0.0, 1.5))
    assert run("at_axis", tmp_path, "--axis-band", "0.5") == 0


def test_missing_gds_fails(tmp_path):
    assert mirror_check.main([str(tmp_path / "absent.gds"), "--deck", str(DECK)]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 4)
    assert mirror_check.main([str(path), "--deck", str(DECK)]) == 1


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    assert mirror_check.main([str(tmp_path / "empty.gds"), "--deck", str(DECK)]) == 1


def test_deck_without_a_layer_fails(tmp_path):
    gds = draw("mirrored", tmp_path / "mirrored.gds")
    assert mirror_check.main([gds, "--deck", str(CASES / "deck_without_met4.lvs")]) == 1
    assert mirror_check.main([gds, "--deck", str(tmp_path / "absent.lvs")]) == 1


def test_kit_deck_layers():
    deck = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / mirror_check.DECK
    layers = mirror_check.deck_layers(deck)
    assert layers["met1"] == (68, 20)
    assert layers["via3"] == (70, 44)
    assert layers["capm"] == (89, 44)
