# Correlation report: OpenSTA against ngspice by stage class and by path

from __future__ import annotations

from pathlib import Path

# Edges of the error bins, in percent of ngspice
BINS = (-20.0, -10.0, -5.0, -2.0, 0.0, 2.0, 5.0, 10.0, 20.0)


def bin_labels() -> list[str]:
    labels = [f"< {BINS[0]:g}"]
    labels += [f"{low:g} to {high:g}" for low, high in zip(BINS, BINS[1:])]
    return labels + [f">= {BINS[-1]:g}"]


def bin_counts(errors: list[float]) -> list[int]:
    """Errors in percent counted into the bins; a bin holds its lower edge."""
    counts = [0] * (len(BINS) + 1)
    for error in errors:
        index = sum(1 for edge in BINS if error >= edge)
        counts[index] += 1
    return counts


def relative(sta: float, spice: float) -> float:
    return 100.0 * (sta - spice) / spice


def stage_rows(paths: list[dict], figure: str) -> list[dict]:
    """One row a stage: its class, path, and OpenSTA's error against ngspice in percent and picoseconds."""
    rows = []
    for path in paths:
        for number, stage in enumerate(path["stages"], 1):
            sta, spice = stage[f"sta_{figure}"], stage[f"spice_{figure}"]
            rows.append({"class": (stage["cell"].removeprefix("sky130_fd_sc_hd__"), stage["arc"], stage["to_edge"]),
                         "where": f"{path['design']} {path['label']} stage {number} {stage['instance']}",
                         "error": relative(sta, spice), "difference": (sta - spice) * 1e12})
    return rows


def worst_row(rows: list[dict]) -> dict:
    """The row of largest error in size; equal sizes go to the first in place order."""
    if not rows:
        raise ValueError("no rows")
    best = rows[0]
    for row in rows[1:]:
        if abs(row["error"]) > abs(best["error"]):
            best = row
    return best


def by_class(rows: list[dict]) -> dict:
    classes = {}
    for row in rows:
        classes.setdefault(row["class"], []).append(row)
    return dict(sorted(classes.items()))


def path_rows(paths: list[dict]) -> list[dict]:
    return [{"class": (path["design"],), "where": f"{path['design']} {path['label']} {path['startpoint']} -> "
                                                 f"{path['endpoint']}",
             "error": relative(path["sta_path"], path["spice_path"]),
             "difference": (path["sta_path"] - path["spice_path"]) * 1e12} for path in paths]


def _table(title: str, rows: list[dict]) -> list[str]:
    labels = bin_labels()
    lines = [f"### {title}", "", "| class | count | " + " | ".join(labels) + " | worst | error |",
             "|---|---|" + "---|" * len(labels) + "---|---|"]
    for key, members in by_class(rows).items():
        worst = worst_row(members)
        counts = bin_counts([row["error"] for row in members])
        lines.append(f"| {' '.join(key)} | {len(members)} | " + " | ".join(str(count) for count in counts)
                     + f" | {worst['where']} | {worst['error']:+.2f}% ({worst['difference']:+.2f} ps) |")
    return lines + [""]


def write_report(paths: list[dict], runs: dict, output: Path, figures: Path | None = None) -> None:
    """reports/correlation.md from the path records, with PNG copies of the histograms in figures."""
    lines = ["# Path correlation", "",
             "OpenSTA's delays from the written Liberty are compared here with ngspice on the transistor "
             "netlists of the same paths. Each path runs from its first cell input pin, driven by a ramp of "
             "OpenSTA's slew there, to its endpoint. An error is OpenSTA less ngspice, in percent of ngspice. "
             "A bin holds its lower edge.", ""]
    lines += ["| design | run | commit | cores | paths |", "|---|---|---|---|---|"]
    for design, run in runs.items():
        count = sum(1 for path in paths if path["design"] == design)
        lines.append(f"| {design} | {run['date']} to {run.get('ended', run['date'])} | {run['commit']} | "
                     f"{run['cores']} | {count} |")
    lines += ["", "## Paths", "", "| design | path | startpoint | endpoint | stages | deck | OpenSTA ps | "
              "ngspice ps | error |", "|---|---|---|---|---|---|---|---|---|"]
    for path in paths:
        lines.append(f"| {path['design']} | {path['label']} | {path['startpoint']} | {path['endpoint']} | "
                     f"{len(path['stages'])} | {path['writer']} | {path['sta_path'] * 1e12:.2f} | "
                     f"{path['spice_path'] * 1e12:.2f} | {relative(path['sta_path'], path['spice_path']):+.2f}% |")
    lines += [""]
    lines += ["## Histograms", ""]
    lines += _table("Path delay by design", path_rows(paths))
    lines += _table("Stage delay by cell, arc and output edge", stage_rows(paths, "delay"))
    lines += _table("Stage output slew by cell, arc and output edge", stage_rows(paths, "slew"))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    if figures is not None:
        plot_histograms(paths, figures)


def plot_histograms(paths: list[dict], folder: Path) -> list[Path]:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    sets = {"path_delay": path_rows(paths), "stage_delay": stage_rows(paths, "delay"),
            "stage_slew": stage_rows(paths, "slew")}
    for name, rows in sets.items():
        figure, axes = plt.subplots(figsize=(7, 4))
        for key, members in by_class(rows).items():
            axes.hist([row["error"] for row in members], bins=40, range=(-40, 40), histtype="step", label=" ".join(key))
        axes.set_xlabel("OpenSTA against ngspice (%)")
        axes.set_ylabel("count")
        axes.set_title(name.replace("_", " "))
        axes.legend(fontsize=6)
        path = folder / f"{name}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        written.append(path)
    return written
