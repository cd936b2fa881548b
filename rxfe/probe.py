import re
from pathlib import Path

PROBE = ("Vloop probe_gate {gate} dc 0 ac {{loop_vac}}\n"
         "Iloop 0 {gate} dc 0 ac {{loop_iac}}\n")

# The gate keeps its bias through the large resistor and is held at AC ground against M2's source.
# A dummy copy of the device, its drain to VSS, keeps the same gate load on the sensed net.
GROUNDED = ("Rloop probe_gate {gate} 1e9 noisy=0\n"
            "Cloop probe_gate VDD 1e-6\n"
            "{dummy}\n")


def probed_lna(netlist, device="XM2", grounded=False):
    """Subcircuit lna_probed: lna with the gate of `device` moved to a new node behind the probe.

    Vloop runs from the gate's old net (the driving side, x) to probe_gate (the driven side, y).
    With grounded=True the gate is instead AC-grounded, which opens the noise-feedback loop.
    """
    found = re.search(r"(?ims)^\.subckt lna (.*?)^\.ends\b[^\n]*", netlist)
    if not found:
        raise ValueError("no subcircuit lna in the netlist")
    body = found.group(0)
    lines = [line for line in body.split("\n") if re.match(rf"(?i){re.escape(device)}\s", line)]
    if len(lines) != 1:
        raise ValueError(f"{device} stands {len(lines)} times in lna, not once")
    words = lines[0].split()
    gate = words[2]
    moved = " ".join([words[0], words[1], "probe_gate", *words[3:]])
    body = body.replace(lines[0], moved, 1)
    body = re.sub(r"(?i)^\.subckt lna ", ".subckt lna_probed ", body, count=1)
    dummy = " ".join([words[0] + "_dummy", "VSS", gate, *words[3:]])
    insert = (GROUNDED if grounded else PROBE).format(gate=gate, dummy=dummy)
    body = re.sub(r"(?im)^\.ends\b.*$", insert + ".ends lna_probed", body, count=1)
    return body, gate.lower()


def with_probed_lna(top_text):
    """The level above with its LNA instance using lna_probed."""
    text, count = re.subn(r"(?im)^(xlna\s.*\s)lna\s*$", r"\1lna_probed", top_text)
    if count != 1:
        raise ValueError(f"the LNA instance stands {count} times in the level above, not once")
    return text


def write_probed(folder, netlist, top, grounded=False):
    """Write lna_probed.spice and rxfe_probed.spice into folder; returns the probed gate's net."""
    body, gate = probed_lna(Path(netlist).read_text(), grounded=grounded)
    (Path(folder) / "lna_probed.spice").write_text(body)
    (Path(folder) / "rxfe_probed.spice").write_text(with_probed_lna(Path(top).read_text()))
    return gate
