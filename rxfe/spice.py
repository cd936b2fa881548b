import os
import re
import subprocess
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

_FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                      r"no such command|unable to open|undefined parameter|could not find a valid modelname")


def command_environment():
    """Project root, run folder, corner header and cell netlist that signoff hands a command bench."""
    return Path.cwd(), Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def replace_once(pattern, replacement, text, what):
    """re.sub that fails unless the pattern stands exactly once."""
    text, count = re.subn(pattern, replacement, text)
    if count != 1:
        raise ValueError(f"{what} stands {count} times, not once")
    return text


class SimulationError(RuntimeError):
    """ngspice stopped, or its log reports an error."""


def failures(text):
    return [match.group(0).strip() for match in _FAILURE.finditer(text)]


def deck_from_bench(bench_path, root, header, netlist, params):
    """A bench deck with the corner's header and the cells in front, and some of its .param defaults replaced.

    Includes of the project's own files become absolute; others stay relative to the run folder.
    Each replaced parameter must stand exactly once in the deck as '.param NAME=VALUE'.
    """
    title, body = Path(bench_path).read_text().split("\n", 1)
    root = Path(root).resolve()

    def absolute(match):
        name = match.group(1)
        return f".include {root / name}" if (root / name).is_file() else match.group(0)

    body = re.sub(r"(?m)^\.include ([^/$\s]\S*)$", absolute, body)
    for name, value in params.items():
        body, count = re.subn(rf"(?m)^\.param {re.escape(name)}=\S+$", f".param {name}={value}", body)
        if count != 1:
            raise ValueError(f"{bench_path}: '.param {name}=' stands {count} times, not once")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run(deck_text, folder, name):
    """Write NAME.sp in folder, run it, and return its log; fails on a crash or an error in the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    notes = folder / f"{name}.err"

    # ngspice's notes on stderr are unbuffered and would split a figure's line in a shared log. No time-out
    # here: a run slowed by a loaded machine must not fail, and signoff bounds each bench's time.
    with open(log, "w") as handle, open(notes, "w") as note_handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=note_handle,
                              env=dict(os.environ))
    text = log.read_text(errors="replace")
    problems = failures(text) + failures(notes.read_text(errors="replace"))
    if done.returncode != 0 or problems:
        raise SimulationError(f"{deck}: exit {done.returncode}; " + "; ".join(problems[:5]))
    return text


def spice_number(text):
    """A SPICE value such as 0.3n or 12k as a float."""
    found = re.fullmatch(r"(?i)([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = 1e6 if (found.group(2) or "").lower() == "meg" else SUFFIXES.get((found.group(2) or "").lower(), 1.0)
    return float(found.group(1)) * scale
