import sys
from pathlib import Path

from rxfe.spice import spice_number as value

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
HEADER = "* {name}: parallel fingers of the extracted netlist joined by rxfe/merge.py; generated, do not edit\n"


def finger(words):
    """(drain, gate, source, bulk, model, params) of an extracted MOS line, or None for any other line."""
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        name, equals, text = word.partition("=")
        if not equals:
            raise ValueError(f"{words[0]}: parameter without a value: {word!r}")
        params[name] = text
    missing = {"w", "l", "ad", "as", "pd", "ps"} - params.keys()
    if missing:
        raise ValueError(f"{words[0]}: no {', '.join(sorted(missing))} on an extracted device")
    if params.get("ng", "1") != "1" or "m" in params:
        raise ValueError(f"{words[0]}: an extracted finger must have ng = 1 and no m")
    return words[1], words[2], words[3], words[4], words[5], params


def merge(text):
    """Join extracted MOS fingers that share gate, bulk, length, width and the same two diffusion nets.

    Drain and source of a finger may come in either order, so each junction's area and perimeter are
    added to the net that it touches. The joined device has the fingers' total width and ng of their
    count, which the kit's model takes as that many fingers of the extracted width. A finger with all four
    terminals on one net is left out, with a comment in its place. Every other line is kept as it stands.
    """
    lines, groups, cell = [], {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        found = finger(words)
        if found is None:
            lines.append(line)
            continue
        drain, gate, source, bulk, model, params = found

        # A dummy with every terminal on one net carries no current and its capacitances are shorted, yet
        # each costs a full model evaluation at every time point of the long transients.
        if drain == gate == source == bulk:
            lines.append(f"* {words[0]}: every terminal on {drain}, left out")
            continue

        key = (cell, model, gate, bulk, frozenset((drain, source)), params["l"], value(params["w"]))
        if key not in groups:
            groups[key] = {"name": words[0], "ends": (drain, source), "count": 0, "area": {}, "perimeter": {}}
            lines.append(key)
        group = groups[key]
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(params[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params[perimeter])

    out = []
    for line in lines:
        if isinstance(line, str):
            out.append(line)
            continue
        cell, model, gate, bulk, _, length, width = line
        group = groups[line]
        drain, source = group["ends"]
        if drain == source:
            area = {drain: group["area"][drain] / 2}
            perimeter = {drain: group["perimeter"][drain] / 2}
        else:
            area, perimeter = group["area"], group["perimeter"]
        out.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                   f"ad={area[drain]:.6g} pd={perimeter[drain]:.6g} as={area[source]:.6g} ps={perimeter[source]:.6g} "
                   f"w={width * group['count']:.6g} l={length} ng={group['count']} pre_layout=0")
    return "\n".join(out) + "\n"


def main(source, target):
    text = Path(source).read_text()
    if ".subckt" not in text.lower():
        raise ValueError(f"{source}: no subcircuit")
    name = Path(target).stem
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(HEADER.format(name=name) + merge(text))


if __name__ == "__main__":
    main(*sys.argv[1:])
