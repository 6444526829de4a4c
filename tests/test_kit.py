"""Kit reader tests."""

from pathlib import Path

import pytest

from kopath.kit import (
    HeaderError,
    KitError,
    cell_area,
    cell_size,
    kit_cell_index,
    kit_paths,
    read_header,
)

CASES = Path(__file__).parent / "cases" / "kit"
INV = "sky130_fd_sc_hd__inv_2"


@pytest.fixture(scope="module")
def kit():
    return kit_paths()


@pytest.fixture(scope="module")
def kit_header(kit):
    return read_header(kit.liberty)


@pytest.fixture(scope="module")
def case_header():
    return read_header(CASES / "header.lib")


def write_variant(directory: Path, old: str, new: str) -> Path:
    text = (CASES / "header.lib").read_text()
    assert old in text
    path = directory / "variant.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def line_of(path: Path, fragment: str) -> int:
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if fragment in line:
            return number
    raise AssertionError(f"{fragment!r} not in {path}")


# Kit paths


def test_kit_paths_point_at_existing_files(kit):
    assert kit.liberty.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert kit.lef.name == "sky130_fd_sc_hd.lef"
    assert kit.models.name == "sky130.lib.spice"
    assert kit.model_section == "tt"
    for path in (kit.liberty, kit.lef, kit.models):
        assert path.is_file()


def test_unknown_kit_is_named():
    with pytest.raises(KitError, match="nokit"):
        kit_paths("nokit")


def test_unknown_corner_is_named():
    with pytest.raises(KitError, match="'ff'"):
        kit_paths("sky130hd", "ff")


def test_missing_kit_file_names_the_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=str(tmp_path)):
        kit_paths()


# Kit header


def test_kit_header_thresholds_and_units(kit_header):
    header = kit_header
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"output_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20.0
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.nom_voltage == 1.8
    assert header.nom_temperature == 25.0
    assert header.time_unit == "1ns"
    assert header.time_scale == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.capacitive_load_scale == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header.voltage_map["VPWR"] == 1.8
    assert header.voltage_map["VGND"] == 0.0
    assert header.driver_waveform.name == "ramp"
    assert header.operating_conditions.name == header.default_operating_conditions
    assert header.operating_conditions.voltage == 1.8


def test_kit_ramp_scales_outside_its_table(kit_header):
    waveform = kit_header.driver_waveform
    assert waveform.is_ramp
    assert kit_header.driver_times(3.0) == pytest.approx((0.0, 2.5, 5.0), rel=1e-6)
    assert kit_header.driver_times(0.005) == pytest.approx((0.0, 0.005 / 1.2, 0.005 / 0.6), rel=1e-6)
    assert kit_header.ramp_time(0.6) == pytest.approx(1.0)


# Kit cells


def test_kit_inverter_size(kit):
    assert cell_size(kit.lef, INV) == pytest.approx((1.38, 2.72))
    assert cell_area(kit.lef, INV) == pytest.approx(3.7536)


def test_kit_inverter_index(kit):
    slews, loads = kit_cell_index(kit.liberty, INV)
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] == pytest.approx(0.01) and slews[-1] == pytest.approx(1.5)
    assert loads[0] == pytest.approx(0.0005) and loads[-1] == pytest.approx(0.331431)


# Case header


def test_case_header_units(case_header):
    header = case_header
    assert header.name == "case_tt_025C_1v20"
    assert header.time_scale == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header.current_scale == pytest.approx(1e-6, rel=1e-9, abs=0)
    assert header.leakage_power_scale == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header.pulling_resistance_scale == pytest.approx(1.0)
    assert header.capacitive_load_unit == (1.0, "ff")
    assert header.capacitive_load_scale == pytest.approx(1e-15, rel=1e-9, abs=0)
    assert header.operating_conditions.tree_type == "balanced_tree"
    assert header.voltage_map == {"VDD": 1.2, "VSS": 0.0}
    assert header.driver_model == "curved"


def test_case_ramp_time_uses_each_edge(case_header):
    assert case_header.ramp_time(100.0, "rise") == pytest.approx(62.5)
    assert case_header.ramp_time(100.0, "fall") == pytest.approx(125.0)
    with pytest.raises(ValueError):
        case_header.ramp_time(100.0, "both")


def test_driver_times_off_grid(case_header):
    assert case_header.driver_times(50.0) == pytest.approx((0.0, 23.125, 45.0, 69.375, 100.0))


def test_driver_times_in_last_interval(case_header):
    expected = (0.0, 115.0, 250.0, 1180.0 / 3.0, 1700.0 / 3.0)
    assert case_header.driver_times(300.0) == pytest.approx(expected)


def test_driver_times_on_table_ends(case_header):
    assert case_header.driver_times(20.0) == pytest.approx((0.0, 10.0, 18.0, 27.0, 40.0))
    assert case_header.driver_times(400.0) == pytest.approx((0.0, 150.0, 330.0, 520.0, 750.0))


@pytest.mark.parametrize("slew", [19.99, 400.01])
def test_curved_waveform_rejects_slew_outside_table(case_header, slew):
    assert not case_header.driver_waveform.is_ramp
    with pytest.raises(KitError, match="outside driver waveform 'curved'"):
        case_header.driver_times(slew)


@pytest.mark.parametrize("slew", [0.0, -1.0])
def test_driver_times_reject_nonpositive_slew(case_header, slew):
    with pytest.raises(KitError, match="positive slew"):
        case_header.driver_times(slew)


def test_driver_model_picks_among_waveforms(tmp_path):
    group = '    normalized_driver_waveform ("case_waveform_template") {'
    other = (
        '    normalized_driver_waveform ("case_waveform_template") {\n'
        '        driver_waveform_name : "other";\n'
        '        index_1 ("20, 400");\n'
        '        index_2 ("0, 1");\n'
        '        values ("0, 1", "0, 2");\n'
        "    }\n"
    )
    header = read_header(write_variant(tmp_path, group, other + group))
    assert header.driver_waveform.name == "curved"


# Broken headers


def test_missing_attribute_is_named():
    path = CASES / "missing_attribute.lib"
    with pytest.raises(HeaderError) as error:
        read_header(path)
    assert "slew_upper_threshold_pct_fall" in str(error.value)
    assert str(path) in str(error.value)


def test_garbled_value_gives_the_line():
    path = CASES / "garbled_value.lib"
    with pytest.raises(HeaderError) as error:
        read_header(path)
    message = str(error.value)
    assert f"{path}:{line_of(path, 'nom_voltage')}:" in message
    assert "nom_voltage" in message and "1.2x" in message


def test_unterminated_group_gives_the_line():
    path = CASES / "unterminated_group.lib"
    with pytest.raises(HeaderError) as error:
        read_header(path)
    message = str(error.value)
    assert f"{path}:{line_of(path, 'operating_conditions (')}:" in message
    assert "operating_conditions" in message


def test_unterminated_library_without_cells(tmp_path):
    text = (CASES / "header.lib").read_text()
    path = tmp_path / "open.lib"
    path.write_text(text[: text.index("    cell (")])
    with pytest.raises(HeaderError, match=r"open\.lib:1: library group is never closed"):
        read_header(path)


def test_missing_header_file():
    path = CASES / "absent.lib"
    with pytest.raises(HeaderError, match="absent.lib"):
        read_header(path)


LIMITS = [
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 100.001;", "input_threshold_pct_rise"),
    ("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : -0.001;", "output_threshold_pct_fall"),
    ("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 10;", "slew_upper_threshold_pct_rise"),
    ("slew_upper_threshold_pct_fall : 70;", "slew_upper_threshold_pct_fall : 29.999;", "slew_upper_threshold_pct_fall"),
    ("slew_derate_from_library : 0.5;", "slew_derate_from_library : 1.001;", "slew_derate_from_library"),
    ("slew_derate_from_library : 0.5;", "slew_derate_from_library : 0;", "slew_derate_from_library"),
    ("nom_voltage : 1.2;", "nom_voltage : 0;", "nom_voltage"),
    ("default_max_transition : 900;", "default_max_transition : 0;", "default_max_transition"),
    ("voltage : 1.2;", "voltage : 0;", "voltage"),
    ('time_unit : "1ps";', 'time_unit : "ps";', "time_unit"),
    ("capacitive_load_unit (1, ff);", "capacitive_load_unit (1, af);", "capacitive_load_unit"),
    ('index_1 ("20, 100, 400");', 'index_1 ("20, 400, 100");', "index_1"),
    ('index_2 ("0, 0.25, 0.5, 0.75, 1");', 'index_2 ("0, 0.25, 0.5, 0.75, 1.001");', "index_2"),
    ('"0, 45, 90, 140, 200"', '"0, 45, 90, 80, 200"', "row 2"),
    ('"0, 150, 330, 520, 750"', '"0, 150, 330, 520"', "row 3"),
    ("nom_process : 1;", "nom_process : 1;\n    nom_process : 2;", "nom_process"),
    ('voltage_map ("VSS", 0);', 'voltage_map ("VSS", 0);\n    voltage_map ("VSS", 0.1);', "voltage_map"),
    ('delay_model : "table_lookup";', 'delay_model : "table_lookup" "spare";', "delay_model"),
    ('in_place_swap_mode : "match_footprint";', 'in_place_swap_mode : "match_footprint;', "unterminated string"),
]


@pytest.mark.parametrize("old, new, fragment", LIMITS, ids=[case[2] for case in LIMITS])
def test_value_past_limit_gives_the_line(tmp_path, old, new, fragment):
    path = write_variant(tmp_path, old, new)
    with pytest.raises(HeaderError) as error:
        read_header(path)
    line = line_of(path, "values (" if fragment.startswith("row") else new.splitlines()[-1])
    message = str(error.value)
    assert f"{path}:{line}:" in message
    assert fragment in message


MISSING = [
    ('default_operating_conditions : "case_tt";', 'default_operating_conditions : "case_ff";', "case_ff"),
    ('        driver_waveform_name : "curved";\n', "", "driver_waveform_name"),
    ("        tree_type : balanced_tree\n", "", "tree_type"),
    ('    voltage_map ("VDD", 1.2);\n    voltage_map ("VSS", 0);\n', "", "voltage_map"),
]


@pytest.mark.parametrize("old, new, name", MISSING, ids=[case[2] for case in MISSING])
def test_missing_entry_is_named(tmp_path, old, new, name):
    path = write_variant(tmp_path, old, new)
    with pytest.raises(HeaderError) as error:
        read_header(path)
    assert name in str(error.value) and str(path) in str(error.value)


def test_unclosed_comment_gives_the_line(tmp_path):
    path = write_variant(tmp_path, "curved driver waveform */", "curved driver waveform")
    with pytest.raises(HeaderError, match=r"variant\.lib:2: comment is never closed"):
        read_header(path)


def test_text_after_library_is_rejected(tmp_path):
    path = tmp_path / "extra.lib"
    text = (CASES / "header.lib").read_text()
    path.write_text(text[: text.index("    cell (")] + "}\n}\n")
    with pytest.raises(HeaderError, match=r"extra\.lib:\d+: unexpected text after the library group"):
        read_header(path)


# Case cells


def test_index_takes_cell_rise_of_the_exact_cell():
    slews, loads = kit_cell_index(CASES / "cells.lib", "case_inv_1")
    assert slews == [0.01, 0.1]
    assert loads == [0.001, 0.01, 0.1]


def test_index_follows_swapped_template_axes():
    slews, loads = kit_cell_index(CASES / "cells.lib", "case_buf_1")
    assert slews == [0.02, 0.2]
    assert loads == [0.001, 0.01, 0.1]


@pytest.mark.parametrize(
    "cell, fragment",
    [
        ("case_nand_1", "no cell case_nand_1"),
        ("case_tie_1", "no cell_rise table"),
        ("case_and_1", "no index_2"),
    ],
)
def test_index_errors_name_the_cell(cell, fragment):
    with pytest.raises(KitError, match=fragment) as error:
        kit_cell_index(CASES / "cells.lib", cell)
    assert "cells.lib" in str(error.value)


def test_index_needs_a_defined_template(tmp_path):
    path = tmp_path / "cells.lib"
    text = (CASES / "cells.lib").read_text()
    path.write_text(text.replace("cell_rise (delay_2x3)", "cell_rise (delay_9x9)"))
    with pytest.raises(KitError, match="delay_9x9"):
        kit_cell_index(path, "case_inv_1")


def test_case_sizes():
    assert cell_size(CASES / "cells.lef", "case_inv_1") == pytest.approx((0.92, 2.72))
    assert cell_area(CASES / "cells.lef", "case_inv_10") == pytest.approx(2.3 * 2.72)


@pytest.mark.parametrize(
    "cell, fragment",
    [
        ("case_nand_1", r"cells\.lef: no MACRO case_nand_1"),
        ("case_tie_1", r"cells\.lef:14: MACRO case_tie_1 has no SIZE"),
        ("case_buf_1", r"cells\.lef:20: SIZE of macro case_buf_1"),
    ],
)
def test_size_errors_name_the_cell(cell, fragment):
    with pytest.raises(KitError, match=fragment):
        cell_size(CASES / "cells.lef", cell)


def test_missing_lef_file():
    with pytest.raises(KitError, match="absent.lef"):
        cell_area(CASES / "absent.lef", "case_inv_1")


def test_thresholds_in_volts_follow_the_output_edge(case_header):
    # 1.2 V, slew thresholds 30/70% on a fall and 10/90% on a rise
    assert case_header.thresholds("rise", "fall") == pytest.approx((0.6, 0.6, 0.36, 0.84))
    assert case_header.thresholds("fall", "rise") == pytest.approx((0.6, 0.6, 0.12, 1.08))
    with pytest.raises(ValueError, match="edge must be"):
        case_header.thresholds("up", "fall")
