# ----------------------------------------------------------------------------
# test_same_mismatch.py  trim run and main run draw one mismatch
# ----------------------------------------------------------------------------
import os
from pathlib import Path

from husla import wordline
from husla.ngspice import Session

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ["husla_bitcell", "husla_wl_driver", "husla_clamp"]
PROBES = {"bleed": "@n.xclamp.xmb1.nsg13_lv_nmos[delvto]",
          "cell": "@n.xc0.xmn1.nsg13_lv_nmos[delvto]"}


def session_for(folder, seed, temp, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* ss_cold sample {seed}\n"
                      f".lib {MODELS}/cornerMOSlv.lib mos_ss_mismatch\n"
                      f".lib {MODELS}/cornerRES.lib res_wcs\n"
                      f".lib {MODELS}/cornerCAP.lib cap_wcs\n"
                      f".option seed={seed}\n.temp {temp}\n.param vdd={vdd}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                      SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
    return Session()


def draws(tmp_path, seed):
    os.chdir(ROOT)
    session = session_for(tmp_path / f"seed{seed}", seed, -40, 1.08)
    netlist = wordline.circuit([f"XC{cell} vdd vdd wl vdd vss husla_bitcell" for cell in range(2)])
    _, trimmed = wordline.trim(session, netlist, probes=PROBES)
    control = [".control"] + wordline.set_code(3) + ["op"]
    control += [f'echo "@@ {name} = $&{probe}"' for name, probe in PROBES.items()] + [".endc"]
    main = session.run("main", netlist + "\n" + "\n".join(control), include=wordline.INCLUDES)
    print({name: (trimmed[name], main[name]) for name in PROBES})
    return trimmed, main


def test_trim_and_main_runs_share_threshold_shifts(tmp_path):
    trimmed, main = draws(tmp_path, 5)
    for name in PROBES:
        assert trimmed[name] != 0.0
        assert trimmed[name] == main[name]
    assert trimmed["bleed"] != trimmed["cell"]


def test_another_seed_draws_another_shift(tmp_path):
    first, _ = draws(tmp_path, 5)
    second, _ = draws(tmp_path, 6)
    assert first["cell"] != second["cell"]
