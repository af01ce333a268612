"""Run plain ngspice decks for the lane's benches and read what they print.

A bench deck is a plain ngspice deck that includes two files by these names:

    .include header.spice   (models, .temp and vdd of the corner)
    .include cells.spice    (the blocks' subcircuits)

Under `signoff`, both come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.  Run by
hand, `corner_header()` writes the same model sections for a named corner and
`cells_netlist()` joins every file under circuits/.  Every run goes in its own
folder with a .spiceinit that loads the kit's compiled models and sets one
thread.  A run that ngspice fails, or whose log holds an error, raises
SimError: a check that can't run never gives a figure.
"""
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

# The corners of the specification (same names as the locked limits file).
CORNERS = {
    "tt_1v20_25c": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", vdd=1.20, temp=25),
    "ss_1v14_125c": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=1.14, temp=125),
    "ff_1v26_m40c": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=1.26, temp=-40),
    # Crossed corners, outside CI and the locked limits: other crossings of the specification's ranges.
    # Junction diodes follow the MOS process, the HBT section the passives.
    "x_ss_1v14_m40c": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=1.14, temp=-40),
    "x_ff_1v14_125c": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=1.14, temp=125),
    "x_ss_rbcs_1v20_25c": dict(mos="mos_ss", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ss", vdd=1.20, temp=25),
    "x_ff_rwcs_1v20_25c": dict(mos="mos_ff", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ff", vdd=1.20, temp=25),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"(^|\s)(error|Error|ERROR)\b|\bfatal\b|doAnalyses: TRAN:  Timestep too small|singular matrix")


class SimError(RuntimeError):
    """A simulation that did not run to its end, or printed an error."""


def corner_header(corner):
    """The model sections, temperature and supply of one corner, as signoff writes them."""
    if corner not in CORNERS:
        raise SimError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    c = CORNERS[corner]
    lines = [f"* {corner}"]
    for lib, sec in (("cornerMOSlv.lib", c["mos"]), ("cornerMOShv.lib", c["mos"]), ("cornerRES.lib", c["res"]),
                     ("cornerCAP.lib", c["cap"]), ("cornerHBT.lib", c["hbt"]), ("cornerDIO.lib", c["dio"])):
        lines.append(f".lib {MODELS / lib} {sec}")
    lines += [f".include {MODELS / 'sg13g2_bondpad.lib'}", ".option seed=1", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def cells_netlist(folder=ROOT / "circuits"):
    """Every block's subcircuit file joined, for runs outside signoff."""
    files = sorted(Path(folder).glob("*.sp"))
    if not files:
        raise SimError(f"no circuits in {folder}")
    return "".join(f"* from {f.name}\n{f.read_text()}\n" for f in files)


def netlist_kind(netlist_text):
    """'schematic', or 'schematic, CELL and CELL extracted' for the cells that signoff
    gives as extracted netlists (their subcircuit opens with Magic's comment)."""
    cells = re.findall(r"^\*\s*(\S+), extracted by Magic", netlist_text, re.M)
    return "schematic, " + " and ".join(cells) + " extracted" if cells else "schematic"


def spiceinit():
    return "\n".join([
        "set num_threads=1",
        f"osdi '{OSDI / 'psp103.osdi'}'",
        f"osdi '{OSDI / 'psp103_nqs.osdi'}'",
        f"osdi '{OSDI / 'r3_cmc.osdi'}'",
        f"osdi '{OSDI / 'mosvar.osdi'}'",
    ]) + "\n"


def prepare(workdir, header_text, netlist_text):
    """Lay out a run folder: header.spice, cells.spice and .spiceinit."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "header.spice").write_text(header_text)
    (workdir / "cells.spice").write_text(netlist_text)
    (workdir / ".spiceinit").write_text(spiceinit())
    return workdir


def run(deck_text, workdir, name="deck", timeout=3600, cpu=None):
    """Run one deck in a prepared folder; return the figures it printed as a dict.

    Raises SimError when ngspice exits non-zero, times out, or its log shows an
    error.  The deck's own `name = value` lines are the figures.  With a dict
    `cpu`, the run's own CPU seconds (user + system of this ngspice alone, so
    runs in parallel threads don't mix) are added to cpu[name].
    """
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    err = workdir / f"{name}.err"
    try:
        # Output goes straight to files, so a long run's progress can be read while it runs.
        with open(log, "w") as out, open(err, "w") as errf:
            rc, used = wait_cpu(subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, stdout=out,
                                                 stderr=errf), timeout)
    except FileNotFoundError as e:
        raise SimError("ngspice is not installed") from e
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{deck}: ngspice ran past {timeout} s") from e
    if cpu is not None:
        with CPU_LOCK:
            cpu[name] = cpu.get(name, 0.0) + used
    stdout, stderr = log.read_text(errors="replace"), err.read_text(errors="replace")
    if rc != 0:
        raise SimError(f"{deck}: ngspice exited {rc}; see {log}")
    bad = [l for l in (stdout + stderr).splitlines() if ERROR.search(l) and "warning" not in l.lower()]
    if bad:
        raise SimError(f"{deck}: {bad[0].strip()} (see {log})")
    return parse_figures(stdout)


CPU_LOCK = threading.Lock()


def wait_cpu(proc, timeout):
    """Wait for a child: (exit code, its user + system CPU seconds); kill it past timeout s."""
    killed = threading.Event()

    def kill():
        killed.set()
        proc.kill()

    timer = threading.Timer(timeout, kill)
    timer.start()
    try:
        _, status, ru = os.wait4(proc.pid, 0)
    finally:
        timer.cancel()
    proc.returncode = os.waitstatus_to_exitcode(status)
    if killed.is_set():
        raise subprocess.TimeoutExpired(proc.args, timeout)
    return proc.returncode, ru.ru_utime + ru.ru_stime


def parse_figures(text):
    """`name = number` lines; a name printed twice keeps its last value."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def read_wrdata(path):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name (and 'time').
    """
    import numpy as np
    path = Path(path)
    if not path.exists():
        raise SimError(f"no waveform file {path}")
    with open(path) as f:
        head = f.readline().split()
        if not head:
            raise SimError(f"{path}: empty waveform file")
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise SimError(f"{path}: unreadable waveform data: {e}") from e
    if data.shape[0] < 2 or data.shape[1] != len(head):
        raise SimError(f"{path}: {data.shape} values under {len(head)} names")
    return {h.lower(): data[:, i] for i, h in enumerate(head)}


if __name__ == "__main__":
    # by hand and for make: python3 benches/spice.py header CORNER prints that corner's header
    if len(sys.argv) != 3 or sys.argv[1] != "header":
        raise SystemExit("usage: python3 benches/spice.py header CORNER")
    try:
        print(corner_header(sys.argv[2]), end="")
    except SimError as err:
        raise SystemExit(f"spice: {err}")
