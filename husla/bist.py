# ----------------------------------------------------------------------------
# bist.py  Icarus runs of the BIST and their verdicts
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

from husla.cells import subcircuit
from husla.ngspice import SimulationError

ROOT        = Path(__file__).resolve().parents[1]
BIST        = "rtl/husla_bist.sv"
MODEL       = "rtl/husla_macro.v"
BENCH       = "tests/bist/tb_husla_bist.sv"
RESET_BENCH = "tests/bist/tb_husla_bist_reset.sv"
MODEL_BENCH = "tests/bist/tb_husla_macro.sv"
SECONDS     = 120

# Run, model patch, verdict
RUNS = [
    ("clean",         None,                                    "pass"),
    ("stuck_bit",     "tests/cases/macro_stuck_bit.patch",     "fail"),
    ("stuck_word15",  "tests/cases/macro_stuck_word15.patch",  "fail"),
    ("address_fault", "tests/cases/macro_address_fault.patch", "fail"),
]

# BIST clock to model pins (ns): a flip-flop's delay, and none as in the RTL
DELAYS = [("1ns", 1.0), ("0ns", 0.0)]

# Control block pins
CONTROL      = "husla_control"
CONTROL_PINS = ["CLK", "CS", "WE"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(16)]

# Bench output lines
RESULT      = re.compile(r"^BIST (RESULT done=1 pass=([01xz]) fail=([01xz])|TIMEOUT) cycles=(\d+) protocol=(\d+)"
                         r" unknown=(\d+)\s*$")
RESET       = re.compile(r"^RESET unknown=(\d+) samples=(\d+) done=([01xz]) pass=([01xz])\s*$")
MODEL_CHECK = re.compile(r"^MODEL checks=(\d+) misses=(\d+)\s*$")
MODEL_ERROR = "husla_macro ERROR"


class BistError(RuntimeError):
    """The bench itself could not compile, run or be read."""


# ---------------------------------------------------------------- bench text
def _one(pattern, text, what):
    found = [match for match in map(pattern.match, text.splitlines()) if match]
    if len(found) != 1:
        raise BistError(f"{what}: {len(found)} result lines, expected 1")
    return found[0]


def parse_result(text):
    """Done, pass, fail, cycles, protocol, unknown compares and model errors of one BIST run."""
    match = _one(RESULT, text, "BIST run")
    done = match[2] is not None
    return {"done": done, "pass": match[2] if done else "", "fail": match[3] if done else "",
            "cycles": int(match[4]), "protocol": int(match[5]), "unknown_compares": int(match[6]),
            "model_errors": sum(MODEL_ERROR in line for line in text.splitlines())}


def end_fault(result, expected):
    """Why a run's end differs from the expected verdict, or ''."""
    if not result["done"]:
        return f"no DONE within {result['cycles']} cycles"
    if result["protocol"]:
        return f"PASS or FAIL broke its rule in {result['protocol']} cycles"

    verdict = {("1", "0"): "pass", ("0", "1"): "fail"}.get((result["pass"], result["fail"]))
    if verdict is None:
        return f"PASS={result['pass']} FAIL={result['fail']} is no verdict"
    if verdict != expected:
        return f"{verdict.upper()}, expected {expected.upper()}"
    return ""


def run_failures(result, expected):
    """Failures of one run and their reasons.

    Each model error and each compare of an unknown Q counts once, and a
    wrong end once more.
    """
    reasons = []
    if result["model_errors"]:
        reasons.append(f"the model reported {result['model_errors']} pin timing errors")
    if result["unknown_compares"]:
        reasons.append(f"the BIST compared {result['unknown_compares']} unknown Q words")
    end = end_fault(result, expected)
    if end:
        reasons.append(end)
    return result["model_errors"] + result["unknown_compares"] + bool(end), "; ".join(reasons)


def parse_reset(text):
    """Unknown outputs counted by the reset test."""
    match = _one(RESET, text, "reset test")
    if int(match[2]) == 0:
        raise BistError("reset test: no output was sampled")
    return int(match[1])


def parse_model_check(text):
    """Expectations that the model's own test missed."""
    match = _one(MODEL_CHECK, text, "model test")
    if int(match[1]) == 0:
        raise BistError("model test: nothing was checked")
    return int(match[2])


# ---------------------------------------------------------------- pins
def ports(verilog_text, direction):
    """Port names of one direction, buses bit by bit, in capitals."""
    names = []
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", verilog_text, flags=re.S)
    text = re.sub(r"\b(function|task)\b.*?\bend\1\b", "", text, flags=re.S)
    pattern = rf"\b{direction}\s+(?:logic\s+|wire\s+|reg\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)"
    for high, low, name in re.findall(pattern, text):
        if high:
            names += [f"{name.upper()}{bit}" for bit in range(min(int(low), int(high)), max(int(low), int(high)) + 1)]
        else:
            names.append(name.upper())
    return names


def control_pins(netlist_text):
    """Pins of the transistor control block. Raises BistError if one of CONTROL_PINS is missing."""
    try:
        pins = [name.upper() for name in subcircuit(netlist_text, CONTROL)[0].split()[2:]]
    except SimulationError as error:
        raise BistError(str(error)) from error
    missing = [pin for pin in CONTROL_PINS if pin not in pins]
    if missing:
        raise BistError(f"{CONTROL} in the netlist lacks {' '.join(missing)}")
    return pins


def check_model_pins(netlist_text, model_text):
    """Raises BistError unless every control pin is an input of the model."""
    control_pins(netlist_text)
    inputs = ports(model_text, "input")
    unmodelled = [pin for pin in CONTROL_PINS if pin not in inputs]
    if unmodelled:
        raise BistError(f"the model lacks the inputs {' '.join(unmodelled)}")


def check_bist_pins(netlist_text, bist_text):
    """Raises BistError unless the BIST takes CLK and drives every other control pin."""
    control_pins(netlist_text)
    undriven = [pin for pin in CONTROL_PINS[1:] if pin not in ports(bist_text, "output")]
    if undriven or "CLK" not in ports(bist_text, "input"):
        raise BistError(f"the BIST does not drive {' '.join(undriven) or 'from CLK'}")


# ---------------------------------------------------------------- Icarus runs
def _tool(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BistError(f"{command[0]}: {error}") from error
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BistError(f"{command[0]} failed in {folder}, see {log}: {(done.stderr or done.stdout).strip()[-400:]}")
    return done.stdout


def simulate(folder, name, top, sources, parameters=()):
    """Text printed by TOP, compiled from SOURCES with Icarus and its PARAMETERS set."""
    folder.mkdir(parents=True, exist_ok=True)
    settings = [f"-P{top}.{key}={value}" for key, value in parameters]
    _tool(["iverilog", "-g2012", "-s", top, *settings, "-o", f"{name}.vvp", *map(str, sources)], folder,
          f"{name}.compile.log")
    return _tool(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")


def patched_model(folder, patch):
    """Path of a copy of the model under FOLDER, with PATCH applied."""
    copy = folder / MODEL
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ROOT / MODEL, copy)

    _tool(["patch", "-p1", "--no-backup-if-mismatch", "--batch", "-i", str(ROOT / patch)], folder, "patch.log")
    return copy


def failures(folder):
    """Failures summed over every run at every delay, each run printed."""
    count = 0
    for delay_name, delay in DELAYS:
        for name, patch, expected in RUNS:
            run = folder / f"{name}_{delay_name}"
            model = patched_model(run, patch) if patch else ROOT / MODEL
            text = simulate(run, name, "tb_husla_bist", [ROOT / BENCH, ROOT / BIST, model],
                            parameters=[("TCO_NS", delay)])
            result = parse_result(text)

            found, reasons = run_failures(result, expected)
            verdict = reasons or f"{expected.upper()} as expected"
            print(f"# {name} at {delay_name}: {verdict}, {result['cycles']} cycles, {found} failures", flush=True)
            count += found
    return count


def model_misses(folder):
    return parse_model_check(simulate(folder / "model", "model", "tb_husla_macro", [ROOT / MODEL_BENCH, ROOT / MODEL]))


def unknown_outputs(folder):
    text = simulate(folder / "reset", "reset", "tb_husla_bist_reset", [ROOT / RESET_BENCH, ROOT / BIST, ROOT / MODEL])
    return parse_reset(text)
