# Command line errors and output

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kopath import cli
from kopath.cells import CellsError

ROOT = Path(__file__).resolve().parent.parent
INV2 = "sky130_fd_sc_hd__inv_2"


def run(build, *words):
    return subprocess.run([sys.executable, "-m", "kopath.cli", "--build", str(build), *words],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def assert_one_line(result, *parts):
    lines = result.stderr.splitlines()
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert len(lines) == 1 and "Traceback" not in result.stderr
    for part in parts:
        assert part in lines[0]


def assert_untouched(build):
    assert not build.exists() or not any(build.iterdir())


# Unknown cells

@pytest.mark.parametrize("words, command", [(["characterize"], "characterize"), (["liberty"], "liberty"),
                                            (["check", "stages"], "check stages")])
def test_unknown_cell_stops_with_one_line(tmp_path, words, command):
    print(f"unknown cell: {command}")
    build = tmp_path / "build"
    result = run(build, *words, "nokit_cell")
    assert_one_line(result, f"kopath {command}: unknown cell nokit_cell")
    assert_untouched(build)


def test_a_waveform_is_chosen_for_the_stage_check_only(tmp_path):
    result = run(tmp_path / "build", "check", "ramps", INV2, "--waveform", "upstream_inv2")
    assert_one_line(result, "kopath check ramps: --waveform applies to check stages only")
    assert_untouched(tmp_path / "build")


def test_cell_without_netlist_is_unknown(tmp_path):
    print("cell in cells.toml without a netlist")
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(ROOT / "cells" / "cells.toml", cells)
    result = run(tmp_path / "build", "--cells", str(cells), "characterize", INV2)
    assert_one_line(result, f"unknown cell {INV2}", "no netlist")


# Garbled inputs

def test_garbled_netlist_names_file_and_line(tmp_path):
    print("netlist device line without w=")
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(ROOT / "cells" / "cells.toml", cells)
    netlist = cells / f"{INV2}.spice"
    lines = (ROOT / "cells" / f"{INV2}.spice").read_text().splitlines()
    number = next(index for index, line in enumerate(lines, start=1) if line.startswith("XMN1"))
    lines[number - 1] = lines[number - 1].replace(" w=0.65", "")
    netlist.write_text("\n".join(lines) + "\n")
    build = tmp_path / "build"
    result = run(build, "--cells", str(cells), "characterize", INV2)
    assert_one_line(result, "kopath characterize:", f"{netlist}:{number}:", "w=")
    assert_untouched(build)


def test_garbled_cells_file_names_file_and_line(tmp_path):
    print("cells.toml with a broken table header")
    cells = tmp_path / "cells"
    cells.mkdir()
    text = (ROOT / "cells" / "cells.toml").read_text().replace("[[cell]]", "[[cell]", 1)
    (cells / "cells.toml").write_text(text)
    result = run(tmp_path / "build", "--cells", str(cells), "check", "ramps", INV2)
    assert_one_line(result, "kopath check ramps:", f"{cells / 'cells.toml'}:")


def test_missing_model_stops_liberty(tmp_path):
    print("liberty without a model")
    build = tmp_path / "build"
    result = run(build, "liberty", INV2)
    assert_one_line(result, "kopath liberty:", "no model at")
    assert_untouched(build)


def test_empty_build_stops_summary_and_report(tmp_path):
    for command in ("summary", "report"):
        print(f"empty build: {command}")
        assert_one_line(run(tmp_path / "build", command), f"kopath {command}:")


# Output and unexpected errors

def test_stdout_is_flushed_as_printed(tmp_path):
    print("line buffering survives a hard exit")
    code = ("import os, sys\nfrom kopath.cli import main\n"
            f"main(['--build', {str(tmp_path)!r}, 'summary'])\n"
            "print('line buffering', sys.stdout.line_buffering)\nos._exit(0)\n")
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONUNBUFFERED"}
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.stdout == "line buffering True\n"
    assert result.stderr.startswith("kopath summary: no library")


def test_several_lines_become_one(monkeypatch, capsys):
    print("message of two lines")

    def garbled(arguments):
        raise CellsError("first\nsecond")

    monkeypatch.setattr(cli, "command_summary", garbled)
    assert cli.main(["summary"]) == 1
    assert capsys.readouterr().err == "kopath summary: first; second\n"


def test_unexpected_error_keeps_its_traceback(monkeypatch):
    print("unexpected error propagates")

    def broken(arguments):
        raise RuntimeError("not a project error")

    monkeypatch.setattr(cli, "command_summary", broken)
    with pytest.raises(RuntimeError, match="not a project error"):
        cli.main(["summary"])
