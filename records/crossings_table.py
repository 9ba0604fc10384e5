# ----------------------------------------------------------------------------
# crossings_table.py  table of the crossing runs' figures
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

CASES = ["ss_cold", "ff_low", "sf_high", "fs_low", "ss_passives_best", "ff_passives_worst"]
SHOWN = [("snm", "snm_mv"), ("write_margin", "margin_mv"), ("sense_offset", "offset_mv"),
         ("trim", "code"), ("trim", "wl_level_v"), ("trim", "replica_dc_mv"),
         ("march_rows", "bit_errors"), ("march_rows", "access_ns"), ("march_rows", "replica_error_mv"),
         ("march_rows", "split_mv"), ("march_rows", "wl_overshoot_mv"), ("march_rows", "precharge_gap_ps")]
LINE = re.compile(r"^(\w+) (\S+)[^:]*: (.*)$")
LEVEL = re.compile(r"^trim tt temp=(\S+) vdd=(\S+): .*wl_level_v=([-\d.eE+]+)")


class TableError(ValueError):
    pass


def figures(text):
    """{(bench, figure): value} from the lines that signoff sim prints.

    Where a bench prints a figure more than once, as trim does for each
    temperature, the first line is kept.
    """
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or "=" not in match.group(3):
            continue
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            try:
                found.setdefault((match.group(1), name.strip()), number_or_range(value))
            except ValueError:
                continue
    return found


def number_or_range(value):
    """A float, or (lowest, highest) from a mismatch run's 'a..b(sigma s)'."""
    if ".." not in value:
        return float(value)
    low, _, rest = value.partition("..")
    return (float(low), float(rest.split("(")[0]))


def cell(value):
    if isinstance(value, tuple):
        return f"{value[0]:.4g} to {value[1]:.4g}"
    return f"{value:.4g}"


def table(folder):
    rows = []
    for case in CASES:
        log = Path(folder) / f"{case}.log"
        if not log.is_file():
            raise TableError(f"{log} is missing")
        found = figures(log.read_text())
        missing = [f"{bench}.{name}" for bench, name in SHOWN if (bench, name) not in found]
        if missing:
            raise TableError(f"{log} has no {', '.join(missing)}")
        rows.append([case] + [cell(found[key]) for key in SHOWN])
    header = ["case"] + [name for _, name in SHOWN]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def sweep(text):
    """Trimmed wordline level at tt by temperature and supply, as an RST table."""
    levels = {}
    for line in text.splitlines():
        match = LEVEL.match(line.strip())
        if match:
            levels[(float(match.group(1)), float(match.group(2)))] = float(match.group(3))
    temps = sorted({temp for temp, _ in levels})
    supplies = sorted({vdd for _, vdd in levels})
    if len(temps) < 2 or len(supplies) < 2 or len(levels) != len(temps) * len(supplies):
        raise TableError(f"the sweep has {len(levels)} levels, not a full grid")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - temperature"]
    lines += [f"     - {vdd:g} V" for vdd in supplies]
    for temp in temps:
        lines.append(f"   * - {temp:g} C")
        lines += [f"     - {levels[(temp, vdd)]:.3f} V" for vdd in supplies]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    try:
        print(table(sys.argv[1]), end="")
        print()
        print(sweep((Path(sys.argv[1]) / "wordline_sweep.log").read_text()), end="")
    except (TableError, OSError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        sys.exit(1)
