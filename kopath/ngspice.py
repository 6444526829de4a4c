# ngspice batch runner

import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

from kopath.lint import lint_deck

SPICEINIT = """\
* kopath run folder settings
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set noaskquit
"""

# Lines that void a run even when ngspice exits 0
ERROR_PATTERNS = [
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"\bfailed\b", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|parameter)", re.IGNORECASE),
    re.compile(r"not a valid .* line", re.IGNORECASE),
    re.compile(r"\bignored\b", re.IGNORECASE),
]


class NgspiceError(Exception):
    def __init__(self, message, log=None):
        super().__init__(message if log is None else f"{message} (log: {log})")
        self.log = log


def core_count():
    """Cores this process may run on, which CI may limit below the machine's."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 2


def ngspice_binary():
    binary = shutil.which("ngspice")
    if binary is None:
        raise NgspiceError("ngspice is not on PATH")
    return binary


_VERSION = []


def ngspice_version():
    """ngspice's version line, as `ngspice -v` prints it."""
    if not _VERSION:
        result = subprocess.run([ngspice_binary(), "-v"], capture_output=True, text=True, errors="replace")
        line = next((line.strip(" *") for line in result.stdout.splitlines() if re.search(r"ngspice-\d", line)),
                    None)
        if result.returncode != 0 or line is None:
            raise NgspiceError(f"ngspice -v exited {result.returncode} without a version line")
        _VERSION.append(line)
    return _VERSION[0]


def deck_digest(*texts):
    """SHA-256 of the texts that make a run and of ngspice's version line, which names its cached result."""
    return hashlib.sha256("".join(text + "\n" for text in (*texts, ngspice_version())).encode()).hexdigest()


def run_deck(deck, run_dir, name, outputs=(), allowed=()):
    """Run one deck in batch mode in its own folder; every output file must appear.

    A log line that matches one of the allowed patterns does not void the run;
    a caller that allows a line must find its effect itself.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck_path = run_dir / f"{name}.sp"
    log_path = run_dir / f"{name}.log"
    lint_deck(deck, str(deck_path))
    deck_path.write_text(deck)
    for output in outputs:
        (run_dir / output).unlink(missing_ok=True)

    # one thread a run, and no user settings from HOME
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(run_dir))
    with open(log_path, "w") as log:
        result = subprocess.run(
            [ngspice_binary(), "-b", deck_path.name],
            cwd=run_dir, stdout=log, stderr=subprocess.STDOUT, env=env,
        )

    text = log_path.read_text(errors="replace")
    reported = next((line.strip() for line in text.splitlines()
                     if any(pattern.search(line) for pattern in ERROR_PATTERNS)
                     and not any(pattern.search(line) for pattern in allowed)), None)
    if result.returncode != 0:
        said = f", first error '{reported}'" if reported else ""
        raise NgspiceError(f"ngspice exited {result.returncode} on {deck_path}{said}", log_path)
    if reported:
        raise NgspiceError(f"ngspice reported '{reported}' on {deck_path}", log_path)
    for output in outputs:
        if not (run_dir / output).is_file():
            raise NgspiceError(f"ngspice left no {output} for {deck_path}", log_path)
    return log_path
