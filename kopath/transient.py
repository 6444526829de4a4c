# Transient runs measured twice

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from kopath import crossings, devicelib, kit, rawfile
from kopath.ngspice import NgspiceError, run_deck

DECK = Path(__file__).resolve().parent.parent / "decks" / "tran.sp"

# Largest difference between a .meas result and the crossing code
AGREEMENT = 0.1e-12

# The two lines ngspice prints for a .meas whose crossing is not in the run, which a session that
# tolerates measurement errors allows, since the figure is then missing and the run measured again
MEAS_FAILURES = (
    re.compile(r"^Error: measure\s+[a-z][a-z0-9_]*\s+(?:trig|targ)\((?:TRIG|TARG)\)\s*:\s*out of interval\s*$",
               re.IGNORECASE),
    re.compile(r"^\s*meas tran [a-z][a-z0-9_]* .* failed!\s*$", re.IGNORECASE))

MEAS_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


class MeasureError(Exception):
    pass


def level(volts):
    """A threshold as ngspice will read it back from the deck."""
    return float(f"{volts:.9g}")


@dataclass(frozen=True)
class Delay:
    """From the input's last edge through its threshold to the output's last edge through its own."""

    name: str
    source: str
    source_level: float
    source_edge: str
    target: str
    target_level: float
    target_edge: str

    def meas(self):
        return (f"meas tran {self.name} trig v({self.source}) val={level(self.source_level):.9g} "
                f"{self.source_edge}=last targ v({self.target}) val={level(self.target_level):.9g} "
                f"{self.target_edge}=last")

    def compute(self, plot):
        times = plot.scale
        return crossings.delay(times, plot.vector(self.source), level(self.source_level), self.source_edge,
                               times, plot.vector(self.target), level(self.target_level), self.target_edge)


@dataclass(frozen=True)
class DisableDelay:
    """From the input's last threshold crossing to the output's last crossing of the level move volts
    from where it starts, towards its pull; the crossing code also holds the crossing after the input edge."""

    name: str
    source: str
    source_level: float
    source_edge: str
    target: str
    target_edge: str
    move: float

    def meas(self):
        sign = "+" if self.target_edge == "rise" else "-"
        return "\n".join([
            f"meas tran {self.name}_from find v({self.target}) at=0",
            f"let {self.name}_level = {self.name}_from {sign} {level(self.move):.9g}",
            f"meas tran {self.name} trig v({self.source}) val={level(self.source_level):.9g} "
            f"{self.source_edge}=last targ v({self.target}) val=$&{self.name}_level {self.target_edge}=last"])

    def compute(self, plot):
        times = plot.scale
        return crossings.disable_delay(times, plot.vector(self.source), level(self.source_level),
                                       self.source_edge, times, plot.vector(self.target), self.target_edge,
                                       level(self.move))


@dataclass(frozen=True)
class Slew:
    """Time between the slew thresholds on the last edge of a node."""

    name: str
    node: str
    lower: float
    upper: float
    edge: str

    def meas(self):
        near, far = (self.lower, self.upper) if self.edge == "rise" else (self.upper, self.lower)
        return (f"meas tran {self.name} trig v({self.node}) val={level(near):.9g} {self.edge}=last "
                f"targ v({self.node}) val={level(far):.9g} {self.edge}=last")

    def compute(self, plot):
        return crossings.slew(plot.scale, plot.vector(self.node), level(self.lower), level(self.upper),
                              self.edge)


# Variable that names a run's own plot while its windows are cut out
RUN_PLOT = "run_plot"


def window_rows(times, start, stop):
    """The samples ngspice's cutout keeps: from the first past start up to, not including, the first past stop."""
    times = np.asarray(times, dtype=float)
    last = len(times) - 1

    def past(bound):
        later = np.flatnonzero(times[:last] > bound)
        return int(later[0]) if len(later) else last

    return slice(past(level(start)), past(level(stop)))


@dataclass(frozen=True)
class Windowed:
    """A figure measured only on the stretch of a transient from start to stop.

    ngspice's .meas has no end to its window, so the stretch is cut into a
    plot of its own and measured there, and the run's plot is made current
    again for the next figure and the raw file.
    """

    measure: object
    start: float
    stop: float

    @property
    def name(self):
        return self.measure.name

    def meas(self):
        return "\n".join([f"let cut-tstart = {level(self.start):.9g}", f"let cut-tstop = {level(self.stop):.9g}",
                          "cutout", self.measure.meas(), f"setplot ${RUN_PLOT}"])

    def compute(self, plot):
        rows = window_rows(plot.scale, self.start, self.stop)
        if rows.stop - rows.start < 2:
            raise crossings.CrossingError(f"fewer than two samples from {self.start:.4e} s to {self.stop:.4e} s")
        cut = replace(plot, values={name: values[rows] for name, values in plot.values.items()})
        return self.measure.compute(cut)


@dataclass
class Run:
    """One transient of a session: control lines ahead of it, its window and what it measures."""

    name: str
    stop: float
    max_step: float
    measures: list
    vectors: list
    setup: list = field(default_factory=list)

    def control(self, raw_name):
        lines = list(self.setup)
        lines.append(f"tran {self.max_step:.6g} {self.stop:.6g} 0 {self.max_step:.6g}")
        if any(isinstance(measure, Windowed) for measure in self.measures):
            lines.append(f"set {RUN_PLOT} = $curplot")
        lines += [measure.meas() for measure in self.measures]
        lines.append(f"write {raw_name} " + " ".join(f"v({node})" for node in self.vectors))
        lines.append("destroy all")
        return "\n".join(lines)


@dataclass
class Measured:
    """A run's figures by the crossing code, the .meas figures, and its waveforms.

    A run of a session that tolerates measurement errors carries its error
    instead of values.
    """

    run: Run
    values: dict
    spice: dict
    plot: object
    error: str = ""

    @property
    def agreement(self):
        """Largest difference between a .meas figure and the crossing code's, in seconds."""
        return max(abs(value - self.spice[name.lower()]) for name, value in self.values.items())


def session_deck(title, circuit, runs, raw_name, includes, devices=True):
    """The session deck; a circuit without transistors loads no device models."""
    paths = kit.kit_paths()
    header = kit.read_header(paths.liberty)
    names = [measure.name.lower() for run in runs for measure in run.measures]
    if len(set(names)) != len(names):
        raise MeasureError(f"{title}: two meas lines of one session share a name")
    if devices:
        library = devicelib.library_line([circuit] + [Path(path).read_text() for path in includes], paths)
    else:
        library = "* no device models"
    return DECK.read_text().format(
        title=title, library=library, temperature=f"{header.nom_temperature:g}",
        includes="\n".join(f'.include "{path}"' for path in includes), circuit=circuit,
        runs="\n".join(run.control(raw_name) for run in runs))


def meas_values(log_path):
    """Every 'name = value' line ngspice printed for a meas command."""
    values = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        match = MEAS_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def compare(run, plot, spice):
    """Each figure of a run by the crossing code, held to the .meas figure."""
    values = {}
    for measure in run.measures:
        key = measure.name.lower()
        if key not in spice:
            raise MeasureError(f"{run.name}: ngspice printed no value for meas {measure.name}")
        try:
            own = measure.compute(plot)
        except crossings.CrossingError as error:
            raise MeasureError(f"{run.name}: crossing code found no {measure.name} ({error}), "
                               f".meas gave {spice[key]:.6e} s") from None
        if abs(own - spice[key]) > AGREEMENT:
            raise MeasureError(f"{run.name}: {measure.name} is {spice[key] * 1e12:.4f} ps by .meas and "
                               f"{own * 1e12:.4f} ps by the crossing code, more than "
                               f"{AGREEMENT * 1e12:.1f} ps apart")
        values[measure.name] = own
    return values


def run_session(title, circuit, runs, run_dir, name, includes, devices=True, runner=run_deck, tolerate=False):
    """Run every transient in one ngspice session and measure each figure twice.

    With tolerate, a run whose figures cannot be measured or do not agree
    comes back with its error and no values, for a caller that runs it again
    in a longer window; otherwise the error stops the session.
    """
    raw_name = f"{name}.raw"
    deck = session_deck(title, circuit, runs, raw_name, includes, devices)
    options = {"allowed": MEAS_FAILURES} if tolerate else {}
    log = runner(deck, run_dir, name, outputs=[raw_name], **options)
    plots = rawfile.read_raw(Path(run_dir) / raw_name)

    # drop the raw file once read, so build/ keeps tables and logs only
    (Path(run_dir) / raw_name).unlink()
    if len(plots) != len(runs):
        raise NgspiceError(f"{run_dir}/{raw_name} holds {len(plots)} plots for {len(runs)} runs", log)
    spice = meas_values(log)
    measured = []
    for run, plot in zip(runs, plots):
        try:
            measured.append(Measured(run, compare(run, plot, spice), spice, plot))
        except MeasureError as error:
            if not tolerate:
                raise
            measured.append(Measured(run, None, spice, plot, str(error)))
    return measured
