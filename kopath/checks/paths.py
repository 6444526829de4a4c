# The path gate: OpenSTA's arrival against ngspice on every timed path

from __future__ import annotations

import json
from pathlib import Path

from kopath.checks.common import CheckError

# Largest share OpenSTA's path delay may differ from ngspice's
PATH_SHARE = 0.10


def read_records(path) -> dict:
    """One design's path records; a missing, garbled or empty file is an error."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        paths = data["paths"]
        for entry in paths:
            for key in ("key", "label", "sta_path", "spice_path", "stages"):
                if key not in entry:
                    raise KeyError(key)
            float(entry["sta_path"])
            float(entry["spice_path"])
    except FileNotFoundError:
        raise CheckError(f"{path}: no path records; run kopath paths first") from None
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: garbled path records ({error})") from None
    if not paths:
        raise CheckError(f"{path}: no paths")
    return data


def path_error(entry: dict) -> float:
    spice = float(entry["spice_path"])
    if not spice > 0:
        raise CheckError(f"{entry['key']}: ngspice's path delay is {spice!r} s")
    return (float(entry["sta_path"]) - spice) / spice


def gate_paths(entries: list[dict], share: float = PATH_SHARE) -> list[tuple[dict, float]]:
    """The paths whose OpenSTA delay is more than share off ngspice's, slow or fast."""
    return [(entry, error) for entry in entries for error in [path_error(entry)] if abs(error) > share]


def check_paths(designs: list[str], build: Path, listed: list[str] | None = None, log=print) -> bool:
    """Every recorded path of each design through the gate; each listed path must have its record."""
    entries = []
    for name in designs:
        data = read_records(Path(build) / "paths" / name / "records.json")
        entries += data["paths"]
    keys = {entry["key"] for entry in entries}
    for key in listed or []:
        if key not in keys:
            raise CheckError(f"listed path {key} has no record")
    misses = gate_paths(entries)
    worst = max(entries, key=lambda entry: (abs(path_error(entry)), entry["key"]))
    log(f"paths: {len(entries)} paths of {', '.join(designs)}, worst {worst['key']} "
        f"{path_error(worst) * 100:+.2f}%, bound {PATH_SHARE * 100:g}%")
    for entry, error in misses:
        log(f"paths: FAIL {entry['key']}: OpenSTA {float(entry['sta_path']) * 1e12:.2f} ps, ngspice "
            f"{float(entry['spice_path']) * 1e12:.2f} ps, {error * 100:+.2f}%")
    return not misses
