"""The kit's model section cut to the FET subcircuits a deck names.

The combined sky130 model section includes one FET file with every FET
subcircuit of the kit, about 2 MB, and ngspice takes about 10 s of a
session to read it, most of it for high-voltage devices that no cell here
uses. The cut library is the same section, line for line, with that one
include pointing at a file that holds the FET subcircuits the deck names
and those they instance, copied whole from the kit's file. Every other
include of the section stays as it is, so a device defined elsewhere is
read as before, and a device the cut leaves out is an unknown subcircuit
to ngspice, which fails the run.
"""

import hashlib
import os
import re
import tempfile
from pathlib import Path

from kopath import kit

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "models"

# The include of the section that the cut replaces
FET_FILE = "continuous/models_fet.spice"

_WORD = re.compile(r"[A-Za-z0-9_]+")


class ModelError(kit.KitError):
    pass


def section_lines(path, section):
    """The lines of one '.lib section' of a model library, without its .lib and .endl lines."""
    start = re.compile(r"\s*\.lib\s+" + re.escape(section) + r"\s*$", re.IGNORECASE)
    end = re.compile(r"\s*\.endl\b", re.IGNORECASE)
    lines, inside = [], False
    for line in Path(path).read_text(errors="replace").splitlines():
        if not inside:
            inside = bool(start.match(line))
        elif end.match(line):
            return lines
        else:
            lines.append(line)
    if inside:
        raise ModelError(f"{path}: section '{section}' has no .endl")
    raise ModelError(f"{path}: no '.lib {section}' section")


def read_subcircuits(path):
    """Each subcircuit of a FET file by lower-case name, with its lines; any other statement stops the cut."""
    subcircuits, name, body = {}, None, []
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        words = line.split()
        head = words[0].lower() if words else ""
        if name is None:
            if head == ".subckt" and len(words) > 1:
                name, body = words[1].lower(), [line]
            elif head and not head.startswith("*"):
                raise ModelError(f"{path}:{number}: a statement outside any subcircuit, which a cut would drop")
            continue
        body.append(line)
        if head == ".ends":
            if name in subcircuits:
                raise ModelError(f"{path}:{number}: second subcircuit {name}")
            subcircuits[name] = body
            name = None
    if name is not None:
        raise ModelError(f"{path}: subcircuit {name} has no .ends")
    if not subcircuits:
        raise ModelError(f"{path}: no subcircuits")
    return subcircuits


def named(subcircuits, texts):
    """The subcircuits any text names, and every subcircuit they name in turn, in the file's order."""
    wanted = set()
    todo = [word.lower() for text in texts for word in _WORD.findall(text) if word.lower() in subcircuits]
    while todo:
        name = todo.pop()
        if name in wanted:
            continue
        wanted.add(name)
        body = "\n".join(subcircuits[name][1:])
        todo += [word.lower() for word in _WORD.findall(body)
                 if word.lower() in subcircuits and word.lower() not in wanted]
    return [name for name in subcircuits if name in wanted]


_SUBCIRCUITS = {}


def _fet_subcircuits(path):
    key = (str(path), path.stat().st_mtime_ns, path.stat().st_size)
    if key not in _SUBCIRCUITS:
        _SUBCIRCUITS[key] = read_subcircuits(path)
    return _SUBCIRCUITS[key]


def _write_once(path, text):
    """Write a file unless it holds the text already, through a temporary file of its own, so that
    processes and threads may race."""
    if path.is_file() and path.read_text() == text:
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=f".{path.name}.", delete=False) as stream:
        stream.write(text)
    os.replace(stream.name, path)


def library_line(texts, paths=None, folder=FOLDER):
    """The '.lib' line of a deck whose own text and included files are texts.

    The section's includes are written as absolute paths. A section
    without the FET file is used as the kit has it.
    """
    paths = paths or kit.kit_paths()
    base = Path(paths.models).parent
    lines = section_lines(paths.models, paths.model_section)
    fet_line = [number for number, line in enumerate(lines)
                if line.split()[:1] == [".include"] and line.split()[1].strip("\"'") == FET_FILE]
    if not fet_line:
        return f'.lib "{paths.models}" {paths.model_section}'

    subcircuits = _fet_subcircuits(base / FET_FILE)
    names = named(subcircuits, texts)
    fets = "".join("\n".join(subcircuits[name]) + "\n" for name in names)
    digest = hashlib.sha256("\n".join([str(paths.models), *lines, fets]).encode()).hexdigest()[:16]
    fet_path = Path(folder) / f"{paths.model_section}-{digest}-fets.spice"
    lib_path = Path(folder) / f"{paths.model_section}-{digest}.lib"

    section = []
    for number, line in enumerate(lines):
        words = line.split()
        if number in fet_line:
            section.append(f'.include "{fet_path}"')
        elif words[:1] == [".include"] or (words[:1] == [".lib"] and len(words) == 3):
            target = words[1].strip("\"'")
            section.append(" ".join([words[0], f'"{(base / target).resolve()}"', *words[2:]]))
        else:
            section.append(line)
    header = [f"* The kit's '{paths.model_section}' section of {paths.models}, written by kopath's model cut:",
              f"* {FET_FILE} holds only {', '.join(names) or 'no subcircuit'}"]
    _write_once(fet_path, f"* FET subcircuits copied whole from {base / FET_FILE} by kopath's model cut\n" + fets)
    _write_once(lib_path, "\n".join(header + [f".lib {paths.model_section}", *section,
                                               f".endl {paths.model_section}"]) + "\n")
    return f'.lib "{lib_path}" {paths.model_section}'


def portable(text, folder=FOLDER):
    """A deck's text with the cut library's folder written as build/models, for a cache key that holds in
    any copy of the project; the library's name carries the digest of its content."""
    return text.replace(f'"{Path(folder)}/', '"build/models/')
