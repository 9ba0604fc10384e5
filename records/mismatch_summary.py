# ----------------------------------------------------------------------------
# mismatch_summary.py  mean and sigma of a recorded mismatch run
# ----------------------------------------------------------------------------
import csv
import math
import sys
from pathlib import Path


class SummaryError(ValueError):
    pass


def summary(values_csv, rows):
    """{row: (count, mean, sigma)} for each of ROWS in a signoff values.csv."""
    found = {row: [] for row in rows}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") in found:
                try:
                    found[record["row"]].append(float(record["value"]))
                except (TypeError, ValueError) as error:
                    raise SummaryError(f"garbled value for {record['row']}: {record['value']}") from error
    result = {}
    for row, values in found.items():
        if len(values) < 2:
            raise SummaryError(f"{row} has {len(values)} values in {values_csv}")
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        result[row] = (len(values), mean, sigma)
    return result


if __name__ == "__main__":
    try:
        for row, (count, mean, sigma) in summary(Path(sys.argv[1]), sys.argv[2:]).items():
            print(f"{row}: {count} samples, mean {mean:.4g}, sigma {sigma:.3g}, "
                  f"mean + 3 sigma {mean + 3 * sigma:.4g}")
    except (SummaryError, OSError) as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        sys.exit(1)
