# ----------------------------------------------------------------------------
# ngspice.py  run ngspice decks inside a signoff run folder
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import numpy as np

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
RESULT = re.compile(r"^@@\s+(\w+)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    pass


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


# ngspice only warns about an .ic or .nodeset on a missing node and then
# starts that node undecided, so the warning voids the run.
FAILURES = ("Error", "error:", "Timestep too small", "doAnalyses: ", "simulation(s) aborted",
            "IC on non-existent node", "Nodeset on non-existent node")


def check_log(text, log="the log"):
    for pattern in FAILURES:
        if pattern in text:
            raise SimulationError(f"ngspice reported '{pattern}' in {log}")


class Session:
    """One signoff run folder: its header, its netlist and its corner."""

    def __init__(self):
        self.folder = Path(_env("SIGNOFF_DIR"))
        self.header_text = Path(_env("SIGNOFF_HEADER")).read_text()
        self.netlist = Path(_env("SIGNOFF_NETLIST"))
        if not self.netlist.is_file():
            raise SimulationError(f"netlist {self.netlist} is missing")
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(_env("SIGNOFF_VDD"))
        self.temp = float(_env("SIGNOFF_TEMP"))
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.folder.mkdir(parents=True, exist_ok=True)
        self._write_spiceinit()

    def _write_spiceinit(self):
        osdi_dir = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ngbehavior=hsa"]
        for name in OSDI:
            path = osdi_dir / name
            if not path.is_file():
                raise SimulationError(f"model library {path} is missing")
            lines.append(f"osdi '{path}'")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def header(self, temp=None, vdd=None):
        """The corner's header, with temperature and supply moved if asked.

        The process section and the seed stay, so a trim run at 27 C and
        1.2 V draws exactly the mismatch of the main run.
        """
        text = self.header_text
        if temp is not None:
            text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
            if count != 1:
                raise SimulationError("header has no single .temp line")
        if vdd is not None:
            text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
            if count != 1:
                raise SimulationError("header has no single vdd parameter")
        return text

    def run(self, name, body, temp=None, vdd=None, include=()):
        """Write NAME.sp from header, netlist and BODY, run it, return results.

        BODY prints scalars as '@@ name = value' lines (echo in .control).
        """
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        parts = [f"* {name}", self.header(temp, vdd), f".include {self.netlist}"]
        parts += [f".include {Path(path).resolve()}" for path in include]
        parts.append(body)
        deck.write_text("\n".join(parts) + "\n.end\n")
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                 capture_output=True, text=True)
        log.write_text(process.stdout + process.stderr)
        text = process.stdout + process.stderr
        if process.returncode != 0:
            raise SimulationError(f"ngspice exited {process.returncode} on {deck}")
        check_log(text, log)
        results = {}
        for line in text.splitlines():
            match = RESULT.match(line.strip())
            if match:
                try:
                    results[match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise SimulationError(f"garbled result line '{line}' in {log}") from error
        return results

    def table(self, name):
        """Columns of a wrdata file written by a deck, without the x repeats."""
        path = self.folder / name
        if not path.is_file():
            raise SimulationError(f"{path} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.size == 0:
            raise SimulationError(f"{path} is empty")
        return data


def figure(bench_figure, value, digits=4):
    """Print one figure in the form signoff reads."""
    print(f"{bench_figure} = {value:.{digits}g}", flush=True)
