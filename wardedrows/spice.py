import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wardedrows.limits.toml"
OSDI = ("psp103.osdi", "psp103_nqs.osdi")


class SpiceError(Exception):
    pass


# CORNERS

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def header(self, pdk_root):
        models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        return (f".lib {models / 'cornerMOShv.lib'} mos_{self.process}\n"
                f".temp {self.temp:g}\n"
                f".param vdd={self.vdd:g}\n")


def read_corners(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: cannot read the corners ({error})") from None
    corners = []
    for number, entry in enumerate(data.get("corner", []), 1):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {number} lacks a name, process, vdd or temp ({error})") from None
    if not corners:
        raise SpiceError(f"{path}: no [[corner]] entry")
    return corners


# KIT

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise SpiceError(f"PDK_ROOT ('{root or ''}') does not hold ihp-sg13g2")
    return Path(root)


def spiceinit(pdk):
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    return "".join(["set num_threads=1\n", "set ng_nomodcheck\n"] + [f"osdi {osdi / name}\n" for name in OSDI])


# RUNS

def run_ngspice(folder, text, pdk, label):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk))
    (folder / "deck.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise SpiceError(f"{folder / 'deck.sp'}: ngspice failed in {label}: {first}")
    return result.stdout


def read_waveform(path, label, columns, rows=10):
    """The table that wrdata writes with wr_singlescale and wr_vecnames: time, then one column a vector."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"{path}: cannot read the waveforms of {label} ({error})") from None
    if data.shape[1] != columns or data.shape[0] < rows:
        raise SpiceError(f"{path}: expected {columns} columns and many rows, got {data.shape}")
    return data
