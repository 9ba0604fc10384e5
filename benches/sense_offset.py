#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sense_offset.py  sense amplifier input offset by bisection
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from husla.ngspice import Session, SimulationError, figure

RANGE       = 0.060    # V, split searched either side of zero
BISECTIONS  = 11
CHECK       = 0.001    # V, decisions demanded either side of the result
BAND        = 0.0005   # V, decisions this close to the result may go either way
COMMON_DROP = 0.025    # V, bitline common mode below VDD
PRESET      = 0.150    # V, drop that forces the output latch first
SOURCE      = 1000     # ohm, bitline source resistance
BITLINE     = 20e-15   # F
SAE_SERIES  = 200      # ohm
Q_WIRE      = 10e-15   # F

PERIOD      = 3.5e-9
SAE_DELAY   = 0.5e-9
SAE_WIDTH   = 1.9e-9
EDGE        = 0.1e-9
SAMPLE      = 1.8e-9   # after each SAE rise
SWITCH      = 3.0e-9   # input change, after SAE has fallen
STOP        = 13.0e-9

FIELDS = ("split", "preset_low", "from_low", "preset_high", "from_high")


class OffsetError(RuntimeError):
    pass


def ns(seconds):
    return f"{seconds * 1e9:.3f}n"


def bitline_wave(common, drops):
    """PWL of one bitline through the four phases, each a drop from common."""
    points = [(0.0, common - drops[0])]
    for phase in range(1, 4):
        start = SWITCH + (phase - 1) * PERIOD
        points.append((start, common - drops[phase - 1]))
        points.append((start + EDGE, common - drops[phase]))
    return " ".join(f"{ns(t)} {v:.6f}" for t, v in points)


def deck(vdd):
    common = vdd - COMMON_DROP
    total = BISECTIONS + 4
    first_check = BISECTIONS + 2
    samples = [SAE_DELAY + k * PERIOD + SAMPLE for k in range(4)]
    return f"""
* supply and enable
VSUPPLY VDD 0 {vdd}
VSAE SAE_SOURCE 0 PULSE(0 {vdd} {ns(SAE_DELAY)} {ns(EDGE)} {ns(EDGE)} {ns(SAE_WIDTH)} {ns(PERIOD)})
RSAE SAE_SOURCE SAE {SAE_SERIES}

* bitlines, preset wave in series with the split under test
VPBL  PBL  0 PWL({bitline_wave(common, (PRESET, 0, 0, 0))})
VPBLB PBLB 0 PWL({bitline_wave(common, (0, 0, PRESET, 0))})
VTBL  BL_SOURCE  PBL  DC 0
VTBLB BLB_SOURCE PBLB DC 0
RBL   BL_SOURCE  BL  {SOURCE}
RBLB  BLB_SOURCE BLB {SOURCE}
CBL   BL  0 {BITLINE}
CBLB  BLB 0 {BITLINE}

* amplifier and its load
XSENSE BL BLB SAE Q VDD 0 husla_sense_amp
CQ     Q 0 {Q_WIRE}
XLOADP QLOAD Q VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XLOADN QLOAD Q 0   0   sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.control
save v(q)
let lower = {-RANGE}
let upper = {RANGE}
let step = 0
while step < {total}

  * split for this step
  if step = 0
    let split = upper
  end
  if step = 1
    let split = lower
  end
  if step > 1
    let split = (lower + upper) / 2
  end
  if step = {first_check}
    let split = (lower + upper) / 2 + {CHECK}
  end
  if step = {first_check + 1}
    let split = (lower + upper) / 2 - {CHECK}
  end

  let half = split / 2
  let opposite = -half
  alter vtbl dc = $&half
  alter vtblb dc = $&opposite
  tran 0.05n {ns(STOP)}

  * a failed measure leaves these at -1
  let preset_low = -1
  let from_low = -1
  let preset_high = -1
  let from_high = -1
  meas tran preset_low  find v(q) at={ns(samples[0])}
  meas tran from_low    find v(q) at={ns(samples[1])}
  meas tran preset_high find v(q) at={ns(samples[2])}
  meas tran from_high   find v(q) at={ns(samples[3])}
  echo @@ split_$&step = $&split
  echo @@ preset_low_$&step = $&preset_low
  echo @@ from_low_$&step = $&from_low
  echo @@ preset_high_$&step = $&preset_high
  echo @@ from_high_$&step = $&from_high

  * narrow the bracket
  if step > 1
    if step < {first_check}
      if from_low > {vdd / 2}
        let upper = split
      else
        let lower = split
      end
    end
  end
  let step = step + 1
end
.endc
"""


def level(value, vdd):
    if value > 0.8 * vdd:
        return 1
    if -0.05 * vdd < value < 0.2 * vdd:
        return 0
    return None


def decision(point, vdd):
    """'high', 'low', 'held' or 'flipped' for one split, from both presets."""
    split = point["split"]
    if level(point["preset_low"], vdd) != 0 or level(point["preset_high"], vdd) != 1:
        raise OffsetError(f"output latch did not take its preset at split {split * 1e3:.3f} mV")
    levels = (level(point["from_low"], vdd), level(point["from_high"], vdd))
    if None in levels:
        raise OffsetError(f"Q undecided at split {split * 1e3:.3f} mV")
    return {(1, 1): "high", (0, 0): "low", (0, 1): "held", (1, 0): "flipped"}[levels]


def points_from(results):
    count = BISECTIONS + 4
    points = []
    for step in range(count):
        point = {}
        for field in FIELDS:
            key = f"{field}_{step}"
            if key not in results:
                raise OffsetError(f"result {key} is missing")
            point[field] = results[key]
        points.append(point)
    return points


def offset_from(points, vdd):
    """Offset in volts (BL minus BLB at which Q turns) from all steps."""
    calls = [(point["split"], decision(point, vdd)) for point in points]

    lower, upper = -RANGE, RANGE
    expected = [upper, lower]
    for split, call in calls[2:-2]:
        expected.append((lower + upper) / 2)
        if call in ("high", "flipped"):
            upper = split
        else:
            lower = split
    offset = (lower + upper) / 2
    expected += [offset + CHECK, offset - CHECK]
    for (split, call), wanted in zip(calls, expected):
        if abs(split - wanted) > 1e-6:
            raise OffsetError(f"deck tried {split * 1e3:.3f} mV where {wanted * 1e3:.3f} mV was due")

    for split, call in calls:
        if abs(split - offset) <= BAND:
            continue
        wanted = "high" if split > offset else "low"
        if call != wanted:
            raise OffsetError(f"split {split * 1e3:.3f} mV gave {call}, {wanted} expected "
                              f"for an offset of {offset * 1e3:.3f} mV")
    return offset


def main():
    try:
        session = Session()
        results = session.run("sense_offset", deck(session.vdd))
        offset = offset_from(points_from(results), session.vdd)
    except (SimulationError, OffsetError, OSError) as error:
        print(f"sense_offset: {error}", file=sys.stderr)
        return 1
    figure("offset_mv", offset * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
