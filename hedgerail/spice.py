# ============================================================================
# spice.py    ngspice runs on the kit's models
# ============================================================================

import os
import re
import shutil
import signal
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "hedgerail.limits.toml"
KIT    = "ihp-sg13g2"

MODEL_SECTIONS = (
    ("cornerMOSlv.lib", "mos"),
    ("cornerMOShv.lib", "mos"),
    ("cornerRES.lib",   "res_typ"),
    ("cornerCAP.lib",   "cap_typ"),
    ("cornerHBT.lib",   "hbt_typ"),
    ("cornerDIO.lib",   "dio"),
)

# Solver settings for every characterisation deck. ngspice evaluates the
# OSDI devices on two OpenMP threads unless told otherwise, and runs side by
# side then slow each other down by a factor of ten, so each run gets one.
OPTIONS = ".option num_threads=1 method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12"

# The longest run, one order of an XOR2 energy bench, takes about 75 s on a
# loaded host. A run still going at 600 s is taken to hang, and its process
# group is killed so that the stage fails with the deck's name.
HANG_GUARD = 600

MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)\s*$")


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


# ----------------------------------------------------------------------------
# Kit and corners
# ----------------------------------------------------------------------------

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise SpiceError(f"{folder}: the kit's .spiceinit is missing")
    return folder


def load_corners(path=LIMITS):
    try:
        limits = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SpiceError(f"{path}: cannot read corners ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: not valid TOML ({error})") from error

    corners = []
    for entry in limits.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {entry.get('name', '?')} lacks a name, process, vdd or temp") from error
    if not corners:
        raise SpiceError(f"{path}: no [[corner]] is defined")
    return corners


def spec_limit(row, bound, path=LIMITS):
    """The min or max of a specification row of the limits file."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: cannot read the limits ({error})") from error
    for entry in limits.get("spec", []):
        if entry.get("name") == row and bound in entry:
            return float(entry[bound])
    raise SpiceError(f"{path}: no {bound} for specification row {row}")


def header(corner, netlist):
    models = kit_folder() / "models"
    lines = [f"* {corner.name}"]
    for library, section in MODEL_SECTIONS:
        if section in ("mos", "dio"):
            section = f"{section}_{corner.process}"
        lines.append(f".lib {models / library} {section}")
    lines += [f".include {models / 'sg13g2_bondpad.lib'}",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}",
              f'.include "{Path(netlist).resolve()}"',
              OPTIONS]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(deck, folder, label):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_folder() / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)

    environment = dict(os.environ, PDK=KIT)
    try:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   start_new_session=True)
    except OSError as error:
        raise SpiceError(f"{label}: ngspice cannot start ({error.strerror})") from error

    try:
        stdout, stderr = process.communicate(timeout=HANG_GUARD)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        stdout, stderr = process.communicate()
        (folder / "ngspice.log").write_text(stdout + stderr)
        raise SpiceError(f"{label}: ngspice ran past the hang guard of {HANG_GUARD} s on "
                         f"{folder / 'deck.sp'} and was killed") from None

    text = stdout + stderr
    (folder / "ngspice.log").write_text(text)
    if process.returncode != 0:
        raise SpiceError(f"{label}: ngspice exited with {process.returncode}, see {folder / 'ngspice.log'}")
    for line in text.splitlines():
        if line.lower().startswith("error") or "failed!" in line:
            raise SpiceError(f"{label}: ngspice reported '{line.strip()}'")
    return text


def signoff_bench(cell, others):
    """Folder, corner, VDD, netlists and header of a bench that signoff runs.

    signoff extracts only the cell that a bench names, so the bench's other
    cells come from the project's own extractions in others.
    """
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise SpiceError(f"--signoff needs {error.args[0]} in the environment") from None
    except ValueError:
        raise SpiceError(f"SIGNOFF_VDD reads '{os.environ['SIGNOFF_VDD']}'") from None
    try:
        models = header_path.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read the header {header_path} ({error.strerror})") from error

    netlists = {cell: netlist}
    netlists.update({other: Path(path) for other, path in others.items() if other != cell})
    header = "\n".join([models.rstrip()] + [f'.include "{path.resolve()}"' for path in netlists.values()]
                       + [OPTIONS])
    return folder, corner, vdd, netlists, header


def measurements(text, names, label):
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{label}: measurement {match.group(1)} reads '{match.group(2)}'") from None

    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{label}: ngspice printed no {missing[0]}"
                         + (f" and {len(missing) - 1} more measurements" if len(missing) > 1 else ""))
    return values


def read_columns(path, names, label):
    """Rows of a wrdata file, keyed by the names of its value columns."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SpiceError(f"{label}: no waveform file {path}") from error

    if not rows:
        raise SpiceError(f"{label}: waveform file {path} is empty")
    width = 2 * len(names)
    try:
        data = [[float(value) for value in row] for row in rows]
    except ValueError:
        raise SpiceError(f"{label}: waveform file {path} holds a value that is not a number") from None
    if any(len(row) != width for row in data):
        raise SpiceError(f"{label}: waveform file {path} has rows of the wrong width")

    time = [row[0] for row in data]
    return time, {name: [row[2 * index + 1] for row in data] for index, name in enumerate(names)}
