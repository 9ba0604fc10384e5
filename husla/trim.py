# ----------------------------------------------------------------------------
# trim.py  production trim code from replica readings
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

TARGET   = 0.78
CODES    = range(8)
STEP_MIN = 0.005
STEP_MAX = 0.040
CAPTURE  = 0.020


class TrimError(ValueError):
    pass


def parse(text):
    """VREP in volts per TRIM code from lines of 'code volts'."""
    readings = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        try:
            code, volts = int(fields[0]), float(fields[1])
        except (IndexError, ValueError) as error:
            raise TrimError(f"line {number}: garbled reading '{line.strip()}'") from error
        if len(fields) != 2:
            raise TrimError(f"line {number}: garbled reading '{line.strip()}'")
        if code not in CODES:
            raise TrimError(f"line {number}: code {code} is outside 0 to 7")
        if code in readings:
            raise TrimError(f"line {number}: code {code} is read twice")
        if not math.isfinite(volts):
            raise TrimError(f"line {number}: code {code} reads {volts}")
        readings[code] = volts
    return readings


def pick(readings):
    """The (code, level) whose replica level lies nearest TARGET."""
    missing = [code for code in CODES if code not in readings]
    if missing:
        raise TrimError(f"no reading for code {', '.join(map(str, missing))}")
    levels = [float(readings[code]) for code in CODES]
    if not all(math.isfinite(level) for level in levels):
        raise TrimError("a reading is not finite")

    for code in CODES[1:]:
        step = levels[code] - levels[code - 1]
        if step <= 0:
            raise TrimError(f"VREP is not monotonic increasing at code {code}")
        if not STEP_MIN <= step <= STEP_MAX:
            raise TrimError(f"step of {1e3 * step:.1f} mV into code {code} is outside "
                            f"{1e3 * STEP_MIN:.0f} to {1e3 * STEP_MAX:.0f} mV")

    code = min(CODES, key=lambda code: abs(levels[code] - TARGET))
    if abs(levels[code] - TARGET) > CAPTURE:
        raise TrimError(f"no code reads within {1e3 * CAPTURE:.0f} mV of {TARGET} V, "
                        f"nearest is {levels[code]:.4f} V")
    return code, levels[code]


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m husla.trim FILE", file=sys.stderr)
        return 1
    try:
        code, level = pick(parse(Path(argv[0]).read_text()))
    except (OSError, ValueError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"level_v = {level:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
