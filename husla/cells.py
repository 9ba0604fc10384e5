# ----------------------------------------------------------------------------
# cells.py  subcircuit text taken from the bench netlist
# ----------------------------------------------------------------------------
import re

from husla.ngspice import SimulationError


def subcircuit(netlist_text, name):
    """Lines of subcircuit NAME, from .subckt to .ends."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", netlist_text)
    if not match:
        raise SimulationError(f"subcircuit {name} is not in the netlist")
    lines = []
    for line in match.group(0).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_loop_bitcell(netlist_text):
    """The bitcell with its loop cut: gates on Q read QIN, gates on QB read QBIN.

    Devices keep their names and order, so the cell draws its mismatch as
    the closed cell would.
    """
    lines = subcircuit(netlist_text, "husla_bitcell")
    header = lines[0].split()
    if header[1].lower() != "husla_bitcell":
        raise SimulationError("unexpected bitcell header")
    out = [" ".join([".subckt", "husla_bitcell_open"] + header[2:] + ["QIN", "QBIN"])]
    cut = 0
    for line in lines[1:]:
        fields = line.split()
        if len(fields) > 5 and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            gate = fields[2].upper()
            if gate in ("Q", "QB"):
                fields[2] = "QIN" if gate == "Q" else "QBIN"
                cut += 1
            line = " ".join(fields)
        elif fields and fields[0].lower() == ".ends":
            line = ".ends husla_bitcell_open"
        out.append(line)
    if cut != 4:
        raise SimulationError(f"cut {cut} gates of the bitcell, expected 4")
    return "\n".join(out)
