import math
import os
import re
import shutil
import subprocess
from pathlib import Path

FATAL = re.compile(
    r"\bError\b|Warning from checkvalid|Timestep too small|iteration limit|singular matrix|aborted",
    re.IGNORECASE,
)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class NgspiceError(Exception):
    pass


# BATCH RUN
def run_ngspice(deck, folder, name="deck"):
    executable = shutil.which("ngspice")
    if not executable:
        raise NgspiceError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / f"{name}.cir").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [executable, "-b", f"{name}.cir"],
        cwd=folder,
        capture_output=True,
        text=True,
        env=environment,
    )
    (folder / f"{name}.log").write_text(result.stdout)
    (folder / f"{name}.err").write_text(result.stderr)
    if result.returncode != 0:
        raise NgspiceError(f"{folder}: ngspice exited with {result.returncode}")
    for stream in (result.stdout, result.stderr):
        check_log(stream, folder / name)
    return result.stdout


def check_log(text, where):
    fatal = FATAL.search(text)
    if fatal:
        raise NgspiceError(f"{where}: {fatal.group(0)!r} in the ngspice output")


# OUTPUT VALUES
def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise NgspiceError(f"{what}: unreadable value {text!r}") from error
    if not math.isfinite(value):
        raise NgspiceError(f"{what}: non-finite value {text!r}")
    return value
