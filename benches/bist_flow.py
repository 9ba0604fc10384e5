#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bist_flow.py  BIST routed and timed at slow and fast corners
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flow import bist_flow
from husla import bist


def main():
    if not os.environ.get("SIGNOFF_NETLIST"):
        raise bist.BistError("SIGNOFF_NETLIST is not set; run this bench through signoff")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    bist.check_bist_pins(netlist.read_text(), (bist.ROOT / bist.BIST).read_text())

    return bist_flow.main([])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, bist.BistError) as error:
        print(f"bist_flow: {error}", file=sys.stderr)
        sys.exit(1)
