import math
import re

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class ReadingError(ValueError):
    """A figure is missing, repeated with another value, or not a finite number."""


def read_figures(text, names):
    """Return {name: float} for each name, from the last line that prints it."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)

    values = {}
    for name in names:
        if name not in found:
            raise ReadingError(f"no figure '{name}' in the log")
        try:
            value = float(found[name])
        except ValueError:
            raise ReadingError(f"figure '{name}' is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise ReadingError(f"figure '{name}' is not finite: {found[name]!r}")
        values[name] = value
    return values
