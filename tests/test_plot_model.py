# ----------------------------------------------------------------------------
# test_plot_model.py  model sweep records and their tables
# ----------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plot_model  # noqa: E402


def record(vdd, temp, access):
    codes = [{"wordline_v": 0.70 + 0.02 * code, "snm_v": 0.40 - 0.01 * code, "write_margin_v": 0.39,
              "access_s": access + 0.1e-9 * code} for code in range(8)]
    return {"vdd": vdd, "temp": temp, "code": 4, "codes": codes}


def write(folder, name, content):
    path = folder / name / "model_sweep.json"
    path.parent.mkdir(parents=True)
    path.write_text(content if isinstance(content, str) else json.dumps(content))


def test_table_gives_the_production_code_in_order(tmp_path):
    write(tmp_path, "hot", record(1.2, 125, 3.0e-9))
    write(tmp_path, "cold", record(1.08, -40, 5.0e-9))
    records = plot_model.load(tmp_path)
    assert [record["temp"] for record in records] == [-40, 125]
    text = plot_model.table(records)
    rows = [line for line in text.splitlines() if line.startswith(("1.08", "1.20"))]
    # code 4: WL 0.78 V, SNM 360 mV, access 5.4 ns cold and 3.4 ns hot
    assert rows[0].split()[:7] == ["1.08", "-40", "4", "0.780", "360.0", "390.0", "5.40"]
    assert rows[1].split()[:7] == ["1.20", "125", "4", "0.780", "360.0", "390.0", "3.40"]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        plot_model.load(tmp_path)


def test_garbled_record_fails(tmp_path):
    write(tmp_path, "bad", "{not json")
    with pytest.raises(ValueError):
        plot_model.load(tmp_path)


def test_short_record_fails(tmp_path):
    short = record(1.2, 27, 3.0e-9)
    short["codes"] = short["codes"][:7]
    write(tmp_path, "short", short)
    with pytest.raises(ValueError):
        plot_model.load(tmp_path)
