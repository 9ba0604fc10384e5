#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sense_offset.py  sense amplifier offset on floating bitlines
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from husla.model_runs import level
from husla.ngspice import Session, SimulationError, figure

RANGE        = 0.080     # V, nominal split drawn either side of zero
BISECTIONS   = 12
CHECK        = 0.001     # V, decisions demanded either side of the result
BAND         = 0.0005    # V, decisions this close to the result may go either way
PRESET       = 0.150     # V, split that forces the output latch first
ROWS         = 16
BITLINE      = 16.5e-15  # F, bitline wire to ground in the drawn core
BITLINE_PAIR = 3.5e-15   # F, BL to BLB in the drawn core
BITLINE_EST  = 30e-15    # F, whole bitline, sets only the draw current
SOURCE       = 200       # ohm, PRE_N and SAE drivers
Q_WIRE       = 10e-15    # F

# one phase: precharge, release, draw, sense, hold
PERIOD       = 6.0e-9
RELEASE      = 1.0e-9
DRAW_START   = 1.2e-9
DRAW_WIDTH   = 1.0e-9
SENSE        = 2.6e-9
SENSE_WIDTH  = 2.4e-9
RESTORE      = 5.2e-9
SAMPLE       = 5.6e-9
EDGE         = 0.1e-9
PHASES       = 4
STOP         = PHASES * PERIOD

# bitline split over nominal split, and its straightness
GAIN_MIN     = 0.6
GAIN_MAX     = 1.6
LINEARITY    = 0.002     # V, largest residual of the split against the draw

FIELDS = ("draw", "bl_low", "blb_low", "bl_high", "blb_high",
          "preset_low", "from_low", "preset_high", "from_high")


class OffsetError(RuntimeError):
    pass


def ns(seconds):
    return f"{seconds * 1e9:.3f}n"


def window(phases, vdd):
    """PWL of 0 and VDD, high over the draw of each listed phase."""
    points = [(0.0, 0.0)]
    for phase in phases:
        start = phase * PERIOD + DRAW_START
        points += [(start, 0.0), (start + EDGE, vdd),
                   (start + DRAW_WIDTH, vdd), (start + DRAW_WIDTH + EDGE, 0.0)]
    return " ".join(f"{ns(t)} {v:.4g}" for t, v in points)


def draw_current(split):
    """Current that draws SPLIT from one bitline over the draw window."""
    return abs(split) * BITLINE_EST / DRAW_WIDTH


def column(vdd):
    """Bitcells holding alternate data with their wordlines low, and the ports' start state."""
    lines, state = [], []
    for row in range(ROWS):
        lines.append(f"XCELL{row} BL BLB WLOFF VDD 0 husla_bitcell")
        level = vdd if row % 2 else 0.0
        state += [f"v(xcell{row}.q)={level:.4g}", f"v(xcell{row}.qb)={vdd - level:.4g}"]
    return "\n".join(lines), " ".join(state)


def deck(vdd):
    total = BISECTIONS + 4
    first_check = BISECTIONS + 2
    cells, state = column(vdd)
    preset = draw_current(PRESET)
    senses = [k * PERIOD + SENSE for k in range(PHASES)]
    samples = [k * PERIOD + SAMPLE for k in range(PHASES)]
    precharge = " ".join(f"{ns(k * PERIOD + RELEASE)} 0 {ns(k * PERIOD + RELEASE + EDGE)} {vdd} "
                         f"{ns(k * PERIOD + RESTORE)} {vdd} {ns(k * PERIOD + RESTORE + EDGE)} 0"
                         for k in range(PHASES))
    sense = " ".join(f"{ns(t)} 0 {ns(t + EDGE)} {vdd} {ns(t + SENSE_WIDTH)} {vdd} "
                     f"{ns(t + SENSE_WIDTH + EDGE)} 0" for t in senses)
    measures = []
    for name, phase in (("low", 1), ("high", 3)):
        for side in ("bl", "blb"):
            measures.append(f"  let {side}_{name} = -1")
            measures.append(f"  meas tran {side}_{name} find v({side}) when v(sae)={vdd / 2:.4g} "
                            f"rise={phase + 1}")
    for name, phase in (("preset_low", 0), ("from_low", 1), ("preset_high", 2), ("from_high", 3)):
        measures.append(f"  let {name} = -1")
        measures.append(f"  meas tran {name} find v(q) at={ns(samples[phase])}")
    measure_text = "\n".join(measures)
    echoes = "\n".join(f"  echo @@ {field}_$&step = $&{field}" for field in FIELDS)
    return f"""
* supply, precharge and enable
VSUPPLY VDD 0 {vdd}
VPRE PRE_SOURCE 0 PWL(0 0 {precharge})
RPRE PRE_SOURCE PRE_N {SOURCE}
VSAE SAE_SOURCE 0 PWL(0 0 {sense})
RSAE SAE_SOURCE SAE {SOURCE}

* column: wordlines low, write driver off, wire of the drawn core
VWL  WLOFF 0 0
VWRE WRE 0 0
VDR  D_R 0 0
{cells}
XPRE   BL BLB PRE_N VDD husla_precharge
XWRITE BL BLB D_R WRE 0 VDD husla_write_driver
CBL    BL  0 {BITLINE}
CBLB   BLB 0 {BITLINE}
CPAIR  BL BLB {BITLINE_PAIR}

* draw after release: presets in phases 0 and 2, the split under test in 1 and 3
VPRESETBL  PRESET_BL  0 PWL({window([0], vdd)})
VPRESETBLB PRESET_BLB 0 PWL({window([2], vdd)})
VTEST      TEST       0 PWL({window([1, 3], vdd)})
VDRAWBL    DRAW_BL    0 DC 0
VDRAWBLB   DRAW_BLB   0 DC 0
BBL  BL  0 I = v(PRESET_BL) * {preset / vdd:.6g} + v(TEST) * v(DRAW_BL) / {vdd}
BBLB BLB 0 I = v(PRESET_BLB) * {preset / vdd:.6g} + v(TEST) * v(DRAW_BLB) / {vdd}

* amplifier and its load
XSENSE BL BLB SAE Q VDD 0 husla_sense_amp
CQ     Q 0 {Q_WIRE}
XLOADP QLOAD Q VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XLOADN QLOAD Q 0   0   sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ic {state} v(q)=0

.control
save v(q) v(bl) v(blb) v(sae)
let lower = {-RANGE}
let upper = {RANGE}
let step = 0
while step < {total}

  * split for this step
  if step = 0
    let draw = upper
  end
  if step = 1
    let draw = lower
  end
  if step > 1
    let draw = (lower + upper) / 2
  end
  if step = {first_check}
    let draw = (lower + upper) / 2 + {CHECK}
  end
  if step = {first_check + 1}
    let draw = (lower + upper) / 2 - {CHECK}
  end

  * a positive split draws from BLB
  let from_bl = 0
  let from_blb = 0
  if draw > 0
    let from_blb = draw * {BITLINE_EST / DRAW_WIDTH:.6g}
  else
    let from_bl = -draw * {BITLINE_EST / DRAW_WIDTH:.6g}
  end
  alter vdrawbl dc = $&from_bl
  alter vdrawblb dc = $&from_blb
  tran 0.05n {ns(STOP)}

  * a failed measure leaves these at -1
{measure_text}
{echoes}

  * narrow the bracket
  if step > 1
    if step < {first_check}
      if from_low > {vdd / 2}
        let upper = draw
      else
        let lower = draw
      end
    end
  end
  let step = step + 1
end
.endc
"""


def split_of(point, vdd):
    """Mean BL minus BLB at the two test SAE edges of one step."""
    for field in ("bl_low", "blb_low", "bl_high", "blb_high"):
        if not 0.3 * vdd < point[field] < 1.1 * vdd:
            raise OffsetError(f"{field} of {point[field]:.4g} V at draw {point['draw'] * 1e3:.3f} mV "
                              f"is no precharged bitline")
    low = point["bl_low"] - point["blb_low"]
    high = point["bl_high"] - point["blb_high"]
    if abs(low - high) > BAND:
        raise OffsetError(f"the two test phases at draw {point['draw'] * 1e3:.3f} mV split "
                          f"{low * 1e3:.3f} and {high * 1e3:.3f} mV")
    return (low + high) / 2


def decision(point, vdd):
    """'high', 'low', 'held' or 'flipped' for one step, from both presets."""
    draw = point["draw"]
    if level(point["preset_low"], vdd) != 0 or level(point["preset_high"], vdd) != 1:
        raise OffsetError(f"output latch did not take its preset at draw {draw * 1e3:.3f} mV")
    levels = (level(point["from_low"], vdd), level(point["from_high"], vdd))
    if None in levels:
        raise OffsetError(f"Q undecided at draw {draw * 1e3:.3f} mV")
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


def check_sequence(calls):
    """Bracket of the draw that the steps imply, after checking every draw tried."""
    lower, upper = -RANGE, RANGE
    expected = [upper, lower]
    bracket = {"lower": 1, "upper": 0}
    for index, (draw, call) in enumerate(calls[2:-2], start=2):
        expected.append((lower + upper) / 2)
        if call in ("high", "flipped"):
            upper = draw
            bracket["upper"] = index
        else:
            lower = draw
            bracket["lower"] = index
    middle = (lower + upper) / 2
    expected += [middle + CHECK, middle - CHECK]
    for (draw, _), wanted in zip(calls, expected):
        if abs(draw - wanted) > 1e-6:
            raise OffsetError(f"deck tried {draw * 1e3:.3f} mV where {wanted * 1e3:.3f} mV was due")
    return bracket


def check_gain(draws, splits):
    """The bitline split must follow the draw in a straight line of plausible slope."""
    count = len(draws)
    mean_draw, mean_split = sum(draws) / count, sum(splits) / count
    spread = sum((d - mean_draw) ** 2 for d in draws)
    gain = sum((d - mean_draw) * (s - mean_split) for d, s in zip(draws, splits)) / spread
    if not GAIN_MIN <= gain <= GAIN_MAX:
        raise OffsetError(f"bitline split moves {gain:.3f} times the draw, outside "
                          f"{GAIN_MIN} to {GAIN_MAX}")
    for draw, split in zip(draws, splits):
        residual = split - (mean_split + gain * (draw - mean_draw))
        if abs(residual) > LINEARITY:
            raise OffsetError(f"split of {split * 1e3:.3f} mV at draw {draw * 1e3:.3f} mV is "
                              f"{residual * 1e3:.3f} mV off the line")
    return gain


def offset_from(points, vdd):
    """Offset in volts, the bitline split at the SAE edge at which Q turns."""
    calls = [(point["draw"], decision(point, vdd)) for point in points]
    if calls[0][1] != "high" or calls[1][1] != "low":
        raise OffsetError(f"offset outside the searched draw of {RANGE * 1e3:.0f} mV either way")
    splits = [split_of(point, vdd) for point in points]
    check_gain([point["draw"] for point in points], splits)
    bracket = check_sequence(calls)
    offset = (splits[bracket["lower"]] + splits[bracket["upper"]]) / 2

    for split, (draw, call) in zip(splits, calls):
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
