#----------------------------------------------------------------------
# spice.py   ngspice runs of the tool, one thread each
#----------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

# The kit's combined models need the hsa compatibility mode. One thread a
# run, because the runs themselves are spread over the cores.
STARTUP = "set ngbehavior=hsa\nset num_threads=1\n"

ERROR_LINE = re.compile(r"^[ \t]*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)


class SpiceError(Exception):
    """ngspice could not run the deck, or reported an error."""


def kit_library(kit):
    """The kit's combined model library under PDK_ROOT, refused where it is not installed."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    library = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"kit {kit!r}: no model library at {library}")
    return library


def run(folder, deck, usage=None):
    """Write the deck into its own folder, run ngspice there and return what it printed. A dict
    given as usage receives the CPU seconds of the ngspice process as "cpu_s"."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(STARTUP)
    (folder / "deck.sp").write_text(deck)
    environment = os.environ | {"HOME": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    log = folder / "ngspice.log"
    try:
        with log.open("w") as output:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
            _, status, resources = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    if usage is not None:
        usage["cpu_s"] = resources.ru_utime + resources.ru_stime
    printed = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited {process.returncode}: {printed[-800:]}")
    error = ERROR_LINE.search(printed)
    if error:
        line = printed[error.start():].splitlines()[0]
        raise SpiceError(f"{folder}: ngspice reported {line.strip()!r}")
    return printed


def read_wrdata(path, error=SpiceError, repeated_headers=False):
    """The header names and the rows of an ngspice wrdata file written with wr_vecnames, as a float
    array. A file written with appendwrite repeats its header, which is skipped where allowed."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except UnicodeDecodeError as reason:
        raise error(f"{path}: {reason}") from None
    if not lines:
        raise error(f"{path}: empty")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if repeated_headers and words == header:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise error(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise error(f"{path}:{number}: {len(values)} values or one not finite, where {len(header)} are expected")
        rows.append(values)
    return header, np.array(rows).reshape(len(rows), len(header))
