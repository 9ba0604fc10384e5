# ----------------------------------------------------------------------------
# wordline.py  read wordline circuit and production trim run
# ----------------------------------------------------------------------------
from pathlib import Path

from husla import trim as production_trim
from husla.ngspice import SimulationError

TRIM_TEMP = 27
TRIM_VDD  = 1.2
VREP_LOAD = "2p"
INCLUDES  = ["cells/husla_replica.spice"]


# supplies, reference and static pins
SOURCES = """
.param b0=0 b1=0 b2=0
VDD  vdd  0 {vdd}
VSS  vss  0 0
IREF vdd  iref 4u
VT0  t0s  0 {b0 * vdd}
VT1  t1s  0 {b1 * vdd}
VT2  t2s  0 {b2 * vdd}
RT0  t0s  trim0 1k
RT1  t1s  trim1 1k
RT2  t2s  trim2 1k
"""

# clamp, one driver held in a read, and the replica with its pin load
CIRCUIT = """
VRDE rdes  0 {vdd}
RRDE rdes  rde  1k
VRD  rds   0 {vdd}
RRD  rds   rd   1k
VWR  wrs   0 0
RWR  wrs   wr   1k
VRS  rss   0 0
RRS  rss   rs_n 1k
VWL  wlens 0 {vdd}
RWL  wlens wlen 1k
XCLAMP vcl trim0 trim1 trim2 rde vss iref vdd vss husla_clamp
XDRV   rs_n rd wr wl vcl vdd vss husla_wl_driver
XREP   vrep trim0 trim1 trim2 rde wlen vss iref vdd vss husla_replica
CVREP  vrep 0 LOAD
""".replace("LOAD", VREP_LOAD)


def bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def set_code(code):
    """Control lines that move the TRIM pins to CODE."""
    b0, b1, b2 = bits(code)
    return [f"alterparam b0={b0}", f"alterparam b1={b1}", f"alterparam b2={b2}", "reset"]


def circuit(load_lines):
    """The read wordline circuit with the bench's own load on WL."""
    return "\n".join([SOURCES, CIRCUIT] + list(load_lines))


def trim(session, netlist_text, probes=None):
    """Production trim: VREP for the eight codes at 27 C and 1.2 V.

    NETLIST_TEXT is the whole circuit of the bench's main run, so the trim
    run draws exactly its mismatch. PROBES maps names to device parameters
    to echo.
    """
    control = [".control"]
    for code in range(8):
        control += set_code(code) + ["op", f'echo "@@ vrep{code} = $&v(vrep)"']
    for name, probe in (probes or {}).items():
        control.append(f'echo "@@ {name} = $&{probe}"')
    control.append(".endc")
    results = session.run("trim_replica", netlist_text + "\n" + "\n".join(control),
                          temp=TRIM_TEMP, vdd=TRIM_VDD, include=INCLUDES)

    text = "".join(f"{code} {results[f'vrep{code}']:.6f}\n"
                   for code in range(8) if f"vrep{code}" in results)
    (Path(session.folder) / "trim_readings.txt").write_text(text)
    try:
        code, level = production_trim.pick(production_trim.parse(text))
    except production_trim.TrimError as error:
        raise SimulationError(f"production trim failed: {error}") from error
    return code, results
