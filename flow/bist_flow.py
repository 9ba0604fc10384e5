#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bist_flow.py  BIST through the stock ORFS flow, with its figures
# ----------------------------------------------------------------------------
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
WORK     = Path("build/bist_flow")
THREADS  = 2
CORNERS  = ("slow", "fast")
LIBS     = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
            "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
PLATFORM = "ihp-sg13g2"
DESIGN   = "husla_bist"
MINUTES  = 30

# Report lines
SLACK     = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER    = re.compile(r"^Corner: (\w+)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
DRC_LOG   = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(RuntimeError):
    """A flow step failed, or a report is missing or cannot be read."""


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {"results": work / "results" / tail, "reports": work / "reports" / tail,
            "logs": work / "logs" / tail, "timing": work / "timing"}


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"report {path} is missing") from error


def worst_slack(text, corner, delay):
    """Least slack in ns of an OpenSTA report_checks report.

    Raises FlowError unless every path is of CORNER and DELAY (max or min),
    so that a report of another check or corner is never read.
    """
    slacks, corners, types = [], set(), set()
    for line in text.splitlines():
        if match := SLACK.match(line):
            value = float(match[1])
            if (value < 0) != (match[2] == "VIOLATED"):
                raise FlowError(f"slack {value} is marked {match[2]}")
            slacks.append(value)
        elif match := CORNER.match(line):
            corners.add(match[1])
        elif match := PATH_TYPE.match(line):
            types.add(match[1])
    if not slacks:
        raise FlowError("no slack in the report")
    if corners != {corner}:
        raise FlowError(f"the report is of corners {sorted(corners)}, not {corner}")
    if types != {delay}:
        raise FlowError(f"the report has path types {sorted(types)}, not {delay}")
    if len(slacks) != len(text.split("Startpoint:")) - 1:
        raise FlowError("a path of the report has no slack")
    return min(slacks)


def route_violations(drc_text, log_text):
    """Detailed route violations in the DRC report, checked against the route log."""
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_text))
    if drc_text.strip() and not listed:
        raise FlowError("the DRC report lists no violation type")
    counts = DRC_LOG.findall(log_text)
    if not counts:
        raise FlowError("the route log gives no number of violations")
    if int(counts[-1]) != listed:
        raise FlowError(f"the route log gives {counts[-1]} violations, the DRC report {listed}")
    return listed


def figures(work):
    """Route violations and the worst slack of each check and corner."""
    place = folders(work)
    values = {"route_violations": route_violations(_read(place["reports"] / "5_route_drc.rpt"),
                                                   _read(place["logs"] / "5_2_route.log"))}
    for corner in CORNERS:
        for check, delay in (("setup", "max"), ("hold", "min")):
            report = _read(place["timing"] / f"bist_{check}_{corner}.rpt")
            values[f"{check}_slack_{corner}_ns"] = worst_slack(report, corner, delay)
    return values


def _run(command, log, env):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=MINUTES * 60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise FlowError(f"{command[0]}: {error}") from error
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited {done.returncode}, see {log}")


def run(work):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no ORFS flow in {flow_home}")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    place = folders(work)
    env = dict(os.environ, FLOW_HOME=flow_home, NUM_CORES=str(THREADS))

    # Stock flow to final report
    _run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
          f"WORK_HOME={ROOT / work}", f"NUM_CORES={THREADS}"], work / "flow.log", env)

    # Corner timing
    place["timing"].mkdir(parents=True, exist_ok=True)
    libs = Path(flow_home) / "platforms" / PLATFORM / "lib"
    env |= {"BIST_ODB": str(place["results"] / "6_final.odb"), "BIST_SPEF": str(place["results"] / "6_final.spef"),
            "BIST_SDC": "flow/constraint.sdc", "BIST_REPORTS": str(place["timing"]),
            "BIST_SLOW_LIB": str(libs / LIBS["slow"]), "BIST_FAST_LIB": str(libs / LIBS["fast"])}
    _run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", "flow/bist_timing.tcl"],
         work / "timing.log", env)


def main(argv):
    if argv not in ([], ["--reports"]):
        print("usage: python3 flow/bist_flow.py [--reports]", file=sys.stderr)
        return 2
    os.chdir(ROOT)
    try:
        if not argv:
            start = time.monotonic()
            run(WORK)
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"# flow: wall {time.monotonic() - start:.0f} s, "
                  f"CPU {usage.ru_utime + usage.ru_stime:.0f} s on {THREADS} threads", flush=True)
        values = figures(WORK)
    except FlowError as error:
        print(f"bist_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
