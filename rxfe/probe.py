import re
from pathlib import Path

from rxfe.lna import lna_device_lines
from rxfe.spice import spice_number

PROBE = ("Vloop probe_gate {gate} dc 0 ac {{loop_vac}}\n"
         "Iloop 0 {gate} dc 0 ac {{loop_iac}}\n")

# The gate keeps its bias through the large resistor and is held at AC ground against M2's source.
# A dummy copy of the device, its drain to VSS, keeps the same gate load on the sensed net.
GROUNDED = ("Rloop probe_gate {gate} 1e9 noisy=0\n"
            "Cloop probe_gate VDD 1e-6\n"
            "{dummy}\n")

# Zero-volt meters in series with a device's terminal: (device, net at that terminal, meter name).
# Each meter runs from the old net to the device, so its current is the current into that terminal.
# Devices are found by model and nets, and terminals by net, so an extracted LNA with its fingers joined
# serves as well, whichever way round it has drain and source.
METERS = (("m1", "mid", "Vmeter_m1"), ("cascode", "drain", "Vmeter_cascode"), ("m2", "src", "Vmeter_m2"),
          ("m2", "sense", "Vmeter_gate"))

def _lna_body(netlist):
    found = re.search(r"(?ims)^\.subckt lna (.*?)^\.ends\b[^\n]*", netlist)
    if not found:
        raise ValueError("no subcircuit lna in the netlist")
    return found.group(0)


def _device_line(body, role):
    lines = lna_device_lines(body).get(role)
    if lines is None:
        raise ValueError(f"no device role {role!r} in lna")
    if len(lines) != 1:
        raise ValueError(f"{role} stands as {len(lines)} devices in lna, not one")
    return lines[0]


def _finish(body, name, insert):
    body = re.sub(r"(?i)^\.subckt lna ", f".subckt {name} ", body, count=1)
    return re.sub(r"(?im)^\.ends\b.*$", lambda _: insert + f".ends {name}", body, count=1)


def probed_lna(netlist, role="m2", grounded=False):
    """Subcircuit lna_probed: lna with the gate of the device `role` moved to a new node behind the probe.

    Vloop runs from the gate's old net (the driving side, x) to probe_gate (the driven side, y).
    With grounded=True the gate is instead AC-grounded, which opens the noise-feedback loop.
    """
    body = _lna_body(netlist)
    line = _device_line(body, role)
    words = line.split()
    gate = words[2]
    body = body.replace(line, " ".join([words[0], words[1], "probe_gate", *words[3:]]), 1)
    dummy = " ".join([words[0] + "_dummy", "VSS", gate, *words[3:]])
    insert = (GROUNDED if grounded else PROBE).format(gate=gate, dummy=dummy)
    return _finish(body, "lna_probed", insert), gate.lower()


def metered_lna(netlist, grounded=False):
    """Subcircuit lna_metered: lna with zero-volt meters at M1's, the cascode's and M2's drains and M2's gate.

    With grounded=True M2's gate is AC-grounded behind its meter and a dummy M2 keeps the load on the
    sensed net, as in probed_lna.
    """
    body = _lna_body(netlist)
    lines = {device: _device_line(body, device) for device, _, _ in METERS}
    words = {device: line.split() for device, line in lines.items()}
    gate = words["m2"][2]
    insert = ""
    for device, net, meter in METERS:
        if grounded and meter == "Vmeter_gate":
            continue
        places = [index for index in (1, 3, 2) if words[device][index].lower() == net]
        if not places:
            raise ValueError(f"{device} has no terminal on net {net}")
        net = words[device][places[0]]
        words[device][places[0]] = f"{meter}_node"
        insert += f"{meter} {net} {meter}_node 0\n"
    if grounded:
        dummy = " ".join([words["m2"][0] + "_dummy", "VSS", gate, *words["m2"][3:]])
        insert += GROUNDED.format(gate=gate, dummy=dummy).replace("probe_gate", "grounded_gate")
        words["m2"][2] = "grounded_gate"
    for device, line in lines.items():
        body = body.replace(line, " ".join(words[device]), 1)
    return _finish(body, "lna_metered", insert)


def with_probed_lna(top_text, name="lna_probed"):
    """The level above with its LNA instance using the named variant."""
    text, count = re.subn(r"(?im)^(xlna\s.*\s)lna\s*$", lambda match: match.group(1) + name, top_text)
    if count != 1:
        raise ValueError(f"the LNA instance stands {count} times in the level above, not once")
    return text


def with_ls_parameter(top_text, parameter="ls_search"):
    """The level above with Ls taken from a global parameter; returns the text and the design's Ls in henry."""
    found = re.findall(r"(?im)^xls\s.*\sl=(\S+).*$", top_text)
    if len(found) != 1:
        raise ValueError(f"the Ls instance stands {len(found)} times in the level above, not once")
    text = re.sub(r"(?im)^(xls\s.*\sl=)\S+", lambda match: match.group(1) + "{" + parameter + "}", top_text)
    return text, spice_number(found[0])


def write_probed(folder, netlist, top, grounded=False):
    """Write lna_probed.spice and rxfe_probed.spice into folder; returns the probed gate's net."""
    body, gate = probed_lna(Path(netlist).read_text(), grounded=grounded)
    (Path(folder) / "lna_probed.spice").write_text(body)
    (Path(folder) / "rxfe_probed.spice").write_text(with_probed_lna(Path(top).read_text()))
    return gate


def write_metered(folder, netlist, top, grounded=False):
    """Write lna_metered.spice and rxfe_metered.spice, with Ls on the parameter ls_search; returns the design's Ls."""
    (Path(folder) / "lna_metered.spice").write_text(metered_lna(Path(netlist).read_text(), grounded=grounded))
    text, ls = with_ls_parameter(with_probed_lna(Path(top).read_text(), "lna_metered"))
    (Path(folder) / "rxfe_metered.spice").write_text(text)
    return ls
