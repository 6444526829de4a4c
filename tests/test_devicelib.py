# The model library cut to the FET subcircuits a deck names

from pathlib import Path

import pytest

from kopath import devicelib, kit
from kopath.ngspice import NgspiceError, run_deck

FETS = """* a FET file of three subcircuits
.subckt fet_a d g s b
x1 d g s b fet_core
.ends fet_a
* between subcircuits

.subckt fet_core d g s b
m1 d g s b core_model
.ends fet_core
.subckt fet_b d g s b
m1 d g s b b_model
.ends fet_b
"""

LIBRARY = """* a combined library
.lib tt
.param corner_factor=1
.include continuous/params.spice
.include continuous/models_fet.spice
.lib "other.lib" nom
.endl tt
.lib ff
.include continuous/models_fet.spice
.endl ff
"""


def small_kit(tmp_path, library=LIBRARY, fets=FETS, section="tt"):
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "models_fet.spice").write_text(fets)
    (tmp_path / "continuous" / "params.spice").write_text(".param x=1\n")
    (tmp_path / "sky130.lib.spice").write_text(library)
    return kit.KitPaths(liberty=tmp_path / "x.lib", lef=tmp_path / "x.lef", models=tmp_path / "sky130.lib.spice",
                        model_section=section)


def cut_files(line):
    lib = Path(line.split('"')[1])
    fets = Path(next(row.split('"')[1] for row in lib.read_text().splitlines() if "fets.spice" in row))
    return lib.read_text(), fets.read_text()


def test_a_named_subcircuit_keeps_those_it_instances_and_drops_the_rest(tmp_path):
    paths = small_kit(tmp_path)
    line = devicelib.library_line(["xdut a b c d FET_A"], paths, tmp_path / "cut")
    assert line.endswith(" tt")
    lib, fets = cut_files(line)
    assert ".subckt fet_a" in fets and ".subckt fet_core" in fets
    assert "fet_b" not in fets
    # every other line of the section stays, its includes made absolute
    assert ".param corner_factor=1" in lib
    assert f'.include "{(tmp_path / "continuous" / "params.spice").resolve()}"' in lib
    assert f'.lib "{(tmp_path / "other.lib").resolve()}" nom' in lib
    assert "models_fet" not in lib.split("\n", 2)[2]


def test_two_decks_naming_other_devices_get_other_files(tmp_path):
    paths = small_kit(tmp_path)
    first = devicelib.library_line(["fet_a"], paths, tmp_path / "cut")
    second = devicelib.library_line(["fet_b"], paths, tmp_path / "cut")
    again = devicelib.library_line(["x fet_a"], paths, tmp_path / "cut")
    assert first != second
    assert first == again
    assert "fet_core" not in cut_files(second)[1]


def test_a_section_without_the_fet_file_is_taken_as_the_kit_has_it(tmp_path):
    paths = small_kit(tmp_path, section="nom", library=LIBRARY + ".lib nom\n.param y=2\n.endl nom\n")
    assert devicelib.library_line(["fet_a"], paths, tmp_path / "cut") == f'.lib "{paths.models}" nom'


@pytest.mark.parametrize("fets, words", [
    (FETS + ".param stray=1\n", "statement outside any subcircuit"),
    (FETS + ".subckt fet_c d g s b\nm1 d g s b c\n", "fet_c has no .ends"),
    (FETS + ".subckt fet_b d g s b\n.ends\n", "second subcircuit fet_b"),
    ("* nothing\n", "no subcircuits"),
])
def test_a_fet_file_the_cut_cannot_read_stops_it(tmp_path, fets, words):
    paths = small_kit(tmp_path, fets=fets)
    with pytest.raises(devicelib.ModelError, match=words):
        devicelib.library_line(["fet_a"], paths, tmp_path / "cut")


@pytest.mark.parametrize("library, words", [
    (".lib ff\n.endl ff\n", "no '.lib tt' section"),
    (".lib tt\n.include continuous/models_fet.spice\n", "has no .endl"),
])
def test_a_missing_or_open_section_stops_the_cut(tmp_path, library, words):
    paths = small_kit(tmp_path, library=library)
    with pytest.raises(devicelib.ModelError, match=words):
        devicelib.library_line(["fet_a"], paths, tmp_path / "cut")


@pytest.mark.parametrize("device, runs", [("sky130_fd_pr__nfet_01v8", True), ("sky130_fd_pr__pfet_01v8_hvt", False)])
def test_a_device_the_cut_leaves_out_fails_the_run(tmp_path, device, runs):
    """A deck whose library was cut for the NMOS alone runs the NMOS and cannot instance the PMOS."""
    library = devicelib.library_line(["sky130_fd_pr__nfet_01v8"], folder=tmp_path / "cut")
    deck = "\n".join(["* cut library for the NMOS", library, f"x1 d g 0 0 {device} w=1 l=0.15",
                      "vd d 0 1", "vg g 0 1", ".control", "op", "quit", ".endc", ".end"])
    if runs:
        run_deck(deck, tmp_path / "run", "device")
    else:
        with pytest.raises(NgspiceError, match="unknown subckt"):
            run_deck(deck, tmp_path / "run", "device")


def test_threads_and_processes_writing_the_same_cut_at_once_all_get_it(tmp_path):
    """Characterisation plans its cells on threads of one process, and the checks on processes."""
    from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

    paths = small_kit(tmp_path)
    for executor, round_number in [(ThreadPoolExecutor, n) for n in range(10)] + [(ProcessPoolExecutor, 0)]:
        folder = tmp_path / f"{executor.__name__}-{round_number}"
        with executor(max_workers=8) as pool:
            lines = list(pool.map(devicelib.library_line, [["fet_a"]] * 32, [paths] * 32, [folder] * 32))
        assert len(set(lines)) == 1
        assert ".subckt fet_core" in cut_files(lines[0])[1]
        assert sorted(path.name for path in folder.iterdir()) == sorted(
            [Path(lines[0].split('"')[1]).name, Path(lines[0].split('"')[1]).stem + "-fets.spice"])


def test_the_cache_text_of_a_deck_is_the_same_in_any_copy_of_the_project(tmp_path):
    paths = small_kit(tmp_path)
    here = devicelib.library_line(["fet_a"], paths, tmp_path / "here" / "build" / "models")
    there = devicelib.library_line(["fet_a"], paths, tmp_path / "there" / "build" / "models")
    other = devicelib.library_line(["fet_b"], paths, tmp_path / "there" / "build" / "models")
    assert here != there
    assert (devicelib.portable(here, tmp_path / "here" / "build" / "models")
            == devicelib.portable(there, tmp_path / "there" / "build" / "models"))
    assert (devicelib.portable(other, tmp_path / "there" / "build" / "models")
            != devicelib.portable(there, tmp_path / "there" / "build" / "models"))
    assert str(tmp_path) not in devicelib.portable(here, tmp_path / "here" / "build" / "models")
