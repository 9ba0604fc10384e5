#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bist.py  BIST against the macro model, and its reset test
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from husla import bist


def main():
    # Signoff environment
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise bist.BistError(f"{name} is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # Control pins of the model
    bist.check_model_pins(netlist.read_text(), (bist.ROOT / bist.MODEL).read_text())

    # A miss in the model's own timing test is counted as one more failure,
    # so that the bist_bench row also catches a broken model.
    misses = bist.model_misses(folder)
    failures = bist.failures(folder) + bool(misses)
    unknown = bist.unknown_outputs(folder)

    print(f"model_misses = {misses}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, bist.BistError) as error:
        print(f"bist: {error}", file=sys.stderr)
        sys.exit(1)
