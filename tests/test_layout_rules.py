import pytest

import klayout.db as db

from susquad.layout_rules import (
    LayoutRuleError,
    check_layout,
    kit_layer_table,
    main,
    read_layer_table,
)

TOP = "sq_core"


@pytest.fixture(scope="module")
def table():
    return read_layer_table(kit_layer_table())


@pytest.fixture
def build(tmp_path, table):
    """Writes a layout of boxes, given in um as {layer key: [(x1, y1, x2, y2), ...]}, and returns its path."""

    def write(shapes, name="case.gds", top=TOP):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(top)
        for key, boxes in shapes.items():
            index = layout.layer(*table[key])
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
        path = tmp_path / name
        layout.write(str(path))
        return path

    return write


def violations(path, name):
    _, results = check_layout(path, TOP)
    return {result.name: result for result in results}[name].violations


def line_pair(layer, width, space, length, neighbour_width=0.2, neighbour_length=None, offset=0.0):
    """A line of the given width and length, and a neighbour above it at the given space."""
    neighbour_length = length if neighbour_length is None else neighbour_length
    return {
        layer: [
            (0.0, 0.0, length, width),
            (offset, width + space, offset + neighbour_length, width + space + neighbour_width),
        ]
    }


def transistor(x, y, nwell=False):
    shapes = {"activ": [(x, y, x + 2.0, y + 1.0)]}
    if nwell:
        shapes["nwell"] = [(x - 1.0, y - 1.0, x + 3.0, y + 2.0)]
        shapes["psd"] = [(x - 0.5, y - 0.5, x + 2.5, y + 1.5)]
    return shapes


def tie(x, y, contacted=True):
    shapes = {"activ": [(x, y, x + 1.0, y + 1.0)], "psd": [(x - 0.1, y - 0.1, x + 1.1, y + 1.1)]}
    if contacted:
        shapes["cont"] = [(x + 0.42, y + 0.42, x + 0.58, y + 0.58)]
    return shapes


def merge(*parts):
    shapes = {}
    for part in parts:
        for key, boxes in part.items():
            shapes.setdefault(key, []).extend(boxes)
    return shapes


# layer table

def test_kit_layer_table(table):
    assert table["activ"] == (1, 0)
    assert table["psd"] == (14, 0)
    assert table["metal1"] == (8, 0)
    assert table["metal5"] == (67, 0)
    assert table["topmetal2"] == (134, 0)


def test_layer_table_missing(tmp_path):
    with pytest.raises(LayoutRuleError, match="not found"):
        read_layer_table(tmp_path / "none.lyp")


def test_layer_table_without_a_layer(tmp_path):
    path = tmp_path / "short.lyp"
    path.write_text(
        "<layer-properties><properties><name>Activ.drawing</name><source>1/0</source></properties></layer-properties>"
    )
    with pytest.raises(LayoutRuleError, match="NWell.drawing"):
        read_layer_table(path)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutRuleError, match="PDK_ROOT"):
        kit_layer_table()


# LU.b

def test_latchup_tie_within_reach(build):
    # every corner of both devices lies within 20 um of a tie, the second one diagonally (19.8 um)
    path = build(merge(transistor(0, 0), tie(19.5, 0), {"activ": [(0, 30.0, 0.5, 30.5)]}, tie(14.0, 44.0)))
    assert violations(path, "LU.b") == 0


def test_latchup_far_part_of_a_long_active(build):
    # the tie reaches the strip, but the strip's left 8 um lie beyond 20 um
    path = build(merge({"activ": [(0, 0, 10.0, 1.0)]}, tie(28.0, 0)))
    _, results = check_layout(path, TOP)
    latchup = results[0]
    assert latchup.violations == 1
    x, y = latchup.locations[0]
    assert x == pytest.approx(4.0, abs=0.01)
    assert y == pytest.approx(0.5, abs=0.01)


def test_latchup_is_euclidean(build):
    # 15 um across and 15 um up is 21.2 um away, though neither offset reaches 20 um
    path = build(merge({"activ": [(0, 0, 0.5, 0.5)]}, tie(15.5, 15.5)))
    assert violations(path, "LU.b") == 1


def test_latchup_needs_a_contacted_tie(build):
    path = build(merge(transistor(0, 0), tie(5.0, 0, contacted=False)))
    assert violations(path, "LU.b") == 1


def test_latchup_ignores_pmos_in_nwell(build):
    path = build(merge(transistor(0, 0, nwell=True), {"metal1": [(0, 0, 1, 1)]}))
    assert violations(path, "LU.b") == 0


# Metal1 beside a line wider than 0.3 um

def test_metal1_wide_space_met(build):
    assert violations(build(line_pair("metal1", 0.4, 0.22, 5.0)), "M1.e") == 0


def test_metal1_wide_space_violated(build):
    path = build(line_pair("metal1", 0.4, 0.2, 5.0))
    assert violations(path, "M1.e") == 1
    assert violations(path, "M1.f") == 0


def test_metal1_line_of_exactly_0_3_um_is_not_wide(build):
    assert violations(build(line_pair("metal1", 0.3, 0.2, 5.0)), "M1.e") == 0


def test_metal1_run_of_exactly_1_um_is_allowed(build):
    assert violations(build(line_pair("metal1", 0.4, 0.2, 5.0, neighbour_length=1.0, offset=2.0)), "M1.e") == 0
    assert violations(build(line_pair("metal1", 0.4, 0.2, 5.0, neighbour_length=1.01, offset=2.0)), "M1.e") == 1


@pytest.mark.parametrize("bump, expected", [(0.8, 0), (1.2, 1)])
def test_metal1_run_counts_only_the_wide_stretch(build, bump, expected):
    # a narrow line widened underneath over the bump's length, with a long neighbour above
    shapes = {"metal1": [(0, 0, 5.0, 0.2), (2.0, -0.3, 2.0 + bump, 0.2), (0, 0.4, 5.0, 0.6)]}
    assert violations(build(shapes), "M1.e") == expected


def test_metal1_two_wide_lines(build):
    path = build(line_pair("metal1", 0.5, 0.2, 5.0, neighbour_width=0.5))
    assert violations(path, "M1.e") == 1


def test_metal1_notch_of_a_wide_line(build):
    path = build({"metal1": [(0, 0, 5.0, 0.5), (0, 0.5, 0.5, 3.0), (0.7, 0.5, 1.2, 3.0)]})
    assert violations(path, "M1.e") == 1


@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_45_degree_lines(tmp_path, table, space, expected):
    layout = db.Layout()
    cell = layout.create_cell(TOP)
    metal1 = layout.layer(*table["metal1"])
    offset = (0.25 + space + 0.1) * 2**0.5
    cell.shapes(metal1).insert(db.DPath([db.DPoint(0, 0), db.DPoint(10.0, 10.0)], 0.5))
    cell.shapes(metal1).insert(db.DPath([db.DPoint(0, offset), db.DPoint(10.0, 10.0 + offset)], 0.2))
    path = tmp_path / "diagonal.gds"
    layout.write(str(path))
    assert violations(path, "M1.e") == expected


# Metal2 to Metal5 beside a line wider than 0.39 um

@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_upper_metal_wide_space_met(build, number):
    assert violations(build(line_pair(f"metal{number}", 0.5, 0.24, 5.0)), f"M{number}.e") == 0


@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_upper_metal_wide_space_violated(build, number):
    path = build(line_pair(f"metal{number}", 0.5, 0.23, 5.0))
    assert violations(path, f"M{number}.e") == 1
    assert violations(path, "M1.e") == 0


def test_upper_metal_line_of_exactly_0_39_um_is_not_wide(build):
    assert violations(build(line_pair("metal2", 0.39, 0.22, 5.0)), "M2.e") == 0


def test_upper_metal_run_of_exactly_1_um_is_allowed(build):
    assert violations(build(line_pair("metal4", 0.5, 0.22, 5.0, neighbour_length=1.0, offset=1.0)), "M4.e") == 0


# 0.6 um beside lines wider than 10 um over a run above 10 um

@pytest.mark.parametrize("layer, name", [("metal1", "M1.f"), ("metal3", "M3.f")])
def test_very_wide_space_met(build, layer, name):
    assert violations(build(line_pair(layer, 10.5, 0.6, 20.0)), name) == 0


@pytest.mark.parametrize("layer, name", [("metal1", "M1.f"), ("metal3", "M3.f")])
def test_very_wide_space_violated(build, layer, name):
    path = build(line_pair(layer, 10.5, 0.5, 20.0))
    assert violations(path, name) == 1
    assert violations(path, name.replace(".f", ".e")) == 0


def test_very_wide_needs_both_width_and_run(build):
    assert violations(build(line_pair("metal2", 10.5, 0.5, 20.0, neighbour_length=10.0, offset=5.0)), "M2.f") == 0
    assert violations(build(line_pair("metal2", 10.0, 0.5, 20.0)), "M2.f") == 0
    assert violations(build(line_pair("metal2", 10.5, 0.5, 20.0, neighbour_length=10.5, offset=5.0)), "M2.f") == 1


# TopMetal2 beside a line wider than 5 um

def test_topmetal2_wide_space_met(build):
    assert violations(build(line_pair("topmetal2", 6.0, 5.0, 60.0, neighbour_width=2.0)), "TM2.bR") == 0


def test_topmetal2_wide_space_violated(build):
    assert violations(build(line_pair("topmetal2", 6.0, 4.0, 60.0, neighbour_width=2.0)), "TM2.bR") == 1


def test_topmetal2_short_run_or_narrow_line(build):
    shapes = line_pair("topmetal2", 6.0, 4.0, 60.0, neighbour_width=2.0, neighbour_length=50.0, offset=5.0)
    assert violations(build(shapes), "TM2.bR") == 0
    assert violations(build(line_pair("topmetal2", 5.0, 4.0, 60.0, neighbour_width=2.0)), "TM2.bR") == 0


def test_topmetal2_inductor_is_left_out(build):
    shapes = merge(line_pair("topmetal2", 6.0, 4.0, 60.0, neighbour_width=2.0), {"ind": [(-1.0, -1.0, 61.0, 13.0)]})
    assert violations(build(shapes), "TM2.bR") == 0


# command line

def test_command_line_passes(build, capsys):
    path = build(merge(transistor(0, 0), tie(5.0, 0), line_pair("metal2", 0.5, 0.24, 5.0)))
    assert main([str(path), "--top", TOP]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("PASS")
    assert sum(line.startswith(("LU.b", "M1.", "M2.", "M3.", "M4.", "M5.", "TM2.")) for line in lines) == 12


def test_command_line_fails_with_locations(build, capsys):
    path = build(line_pair("metal1", 0.4, 0.2, 5.0))
    assert main([str(path)]) == 1
    output = capsys.readouterr().out
    assert "M1.e    FAIL     1" in output
    assert "(2.500, 0.500)" in output
    assert output.splitlines()[-1].startswith("FAIL")


@pytest.mark.parametrize("content", [b"", b"not a layout\n"])
def test_command_line_unreadable_file(tmp_path, capsys, content):
    path = tmp_path / "broken.gds"
    path.write_bytes(content)
    assert main([str(path)]) == 2
    assert "not readable" in capsys.readouterr().err


def test_command_line_missing_file(tmp_path):
    assert main([str(tmp_path / "none.gds")]) == 2


def test_command_line_missing_top_cell(build, capsys):
    path = build(line_pair("metal1", 0.4, 0.22, 5.0))
    assert main([str(path), "--top", "sq_other"]) == 2
    assert "no cell named sq_other" in capsys.readouterr().err


def test_command_line_missing_layer_table(build, tmp_path):
    path = build(line_pair("metal1", 0.4, 0.22, 5.0))
    assert main([str(path), "--layer-table", str(tmp_path / "none.lyp")]) == 2


def test_command_line_layout_without_kit_layers(tmp_path, capsys):
    layout = db.Layout()
    cell = layout.create_cell(TOP)
    cell.shapes(layout.layer(200, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "foreign.gds"
    layout.write(str(path))
    assert main([str(path)]) == 2
    assert "no shape" in capsys.readouterr().err
