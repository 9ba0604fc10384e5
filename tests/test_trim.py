# ----------------------------------------------------------------------------
# test_trim.py  production trim on recorded replica readings
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from husla.trim import TrimError, parse, pick

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def readings(name):
    return parse((CASES / name).read_text())


def test_good_picks_nearest_code():
    code, level = pick(readings("trim_good.txt"))
    assert code == 5
    assert level == pytest.approx(0.7810)


def test_nearest_code_can_read_below_target():
    # Code 1 is 10 mV below and code 2 is 11 mV above, so no tie to break.
    assert pick(readings("trim_good_below.txt")) == (1, pytest.approx(0.7700))


def test_missing_run_fails():
    with pytest.raises(TrimError, match="no reading for code 6"):
        pick(readings("trim_missing_code.txt"))


def test_garbled_line_fails():
    with pytest.raises(TrimError, match="line 6"):
        readings("trim_garbled.txt")


def test_nonmonotonic_readings_fail():
    with pytest.raises(TrimError, match="monotonic"):
        pick(readings("trim_nonmonotonic.txt"))


@pytest.mark.parametrize("name, code", [
    ("trim_big_step.txt", 6),
    ("trim_small_step.txt", 6),
])
def test_step_outside_window_fails(name, code):
    with pytest.raises(TrimError, match=f"into code {code} is outside"):
        pick(readings(name))


def test_dead_replica_fails():
    with pytest.raises(TrimError, match="within 20 mV"):
        pick(readings("trim_dead_replica.txt"))


def test_falling_readings_fail():
    good = readings("trim_good.txt")
    falling = {code: good[7 - code] for code in good}
    with pytest.raises(TrimError, match="monotonic"):
        pick(falling)


@pytest.mark.parametrize("text, reason", [
    ("3 0.78\n3 0.79\n", "twice"),
    ("8 0.78\n", "outside"),
    ("-1 0.78\n", "outside"),
    ("3 nan\n", "reads nan"),
    ("3 0.78 0.79\n", "garbled"),
    ("3.0 0.78\n", "garbled"),
])
def test_bad_line_fails(text, reason):
    with pytest.raises(TrimError, match=reason):
        parse(text)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "husla.trim", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line_prints_code():
    result = run(str(CASES / "trim_good.txt"))
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["code = 5", "level_v = 0.7810"]


def test_command_line_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "absent.txt"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "trim failed" in result.stderr


def test_command_line_dead_replica_fails():
    result = run(str(CASES / "trim_dead_replica.txt"))
    assert result.returncode == 1
    assert result.stdout == ""
