"""Run an ngspice deck in batch mode and read the figures it prints."""

import math
import re
import shutil
import subprocess
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][^\s=]*)\s*=\s*(\S+)")

# ngspice keeps a zero exit status after most deck errors, so the log is
# searched for these lines as well.
FAILURE_LINES = (
    re.compile(r"^\s*error\b\s*[^\s=]", re.IGNORECASE),
    re.compile(r"\berror\s*:", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
)


INCLUDE_LINE = re.compile(r"(?i)^\.include\s+\"?([^\s\"]+)\"?\s*$")
SUBCKT_LINE = re.compile(r"(?i)^\.subckt\s+(\S+)")


class SpiceError(RuntimeError):
    pass


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {match[1].lower() for match in map(SUBCKT_LINE.match, text.splitlines()) if match}


def inline(path, root, provided=()):
    """The text of a deck with its project includes written out.

    An include whose subcircuits are all in `provided` is left out, because the
    netlist that signoff hands a command bench already defines them (the drawn
    array, for example). Includes outside the project stay as they are.
    """
    root = Path(root)
    provided = {name.lower() for name in provided}
    source = root / path
    if not source.is_file():
        raise SpiceError(f"deck or include not found: {source}")
    lines = []
    for line in source.read_text().splitlines():
        found = INCLUDE_LINE.match(line)
        if found and (root / found[1]).is_file():
            text = inline(found[1], root, provided)
            defined = subcircuits(text)
            if defined and defined <= provided:
                lines.append(f"* {found[1]} comes from the netlist")
            else:
                lines.append(text)
        else:
            lines.append(line)
    return "\n".join(lines)


def deck_for_netlist(source, root, folder, header, netlist, name=None, params=None, title=None):
    """Write `source` into `folder` as a deck that includes signoff's header and cell netlist,
    with the project's own includes written out and the named .param lines replaced."""
    params = params or {}
    provided = subcircuits(Path(netlist).read_text())
    body = inline(source, root, provided).splitlines()
    lines = [(title or "") + body[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in body[1:]:
        match = re.match(r"^\.param (\w+)=", line)
        if match and match[1] in params:
            line = f".param {match[1]}={params[match[1]]}"
        lines.append(line)
    deck = Path(folder) / (name or Path(source).name)
    deck.write_text("\n".join(lines) + "\n")
    return deck


def parse_figures(text):
    """Return {name: value} for every `name = value` line, last one winning.

    A value that does not read as a number is kept as NaN, so that
    require() rejects it when the figure is wanted.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, token = match.groups()
        try:
            figures[name] = float(token)
        except ValueError:
            figures[name] = math.nan
    return figures


def require(figures, names):
    if isinstance(names, str):
        names = [names]
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError("figure not printed: " + ", ".join(missing))
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise SpiceError("figure is not a finite number: " + ", ".join(bad))
    return {name: figures[name] for name in names}


def failure_lines(text):
    return [line.strip() for line in text.splitlines()
            if any(pattern.search(line) for pattern in FAILURE_LINES)]


def run_deck(deck_path, workdir, timeout_s=1800):
    deck = Path(deck_path).resolve()
    workdir = Path(workdir)
    if not deck.is_file():
        raise SpiceError(f"deck not found: {deck}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice not found on PATH")

    workdir.mkdir(parents=True, exist_ok=True)
    log_path = workdir / (deck.stem + ".log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run([ngspice, "-b", str(deck)], cwd=workdir,
                                    stdin=subprocess.DEVNULL, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{deck.name}: ngspice timed out after {timeout_s} s, "
                             f"log in {log_path}") from None

    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"{deck.name}: ngspice exited with status "
                         f"{result.returncode}, log in {log_path}")
    failures = failure_lines(text)
    if failures:
        raise SpiceError(f"{deck.name}: ngspice reported a failure "
                         f"({failures[0]}), log in {log_path}")
    return parse_figures(text)
