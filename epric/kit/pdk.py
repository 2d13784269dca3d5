"""Where the kit is and how ngspice runs against it: PDK_ROOT, the stdcell netlist, the run
folder with the kit's .spiceinit (one thread per process), atomic writes and content hashes."""
from __future__ import annotations

import hashlib
import os
import threading
from pathlib import Path

from epric import EpricError


PDK = "ihp-sg13g2"


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / PDK).is_dir():
        raise EpricError(f"kit not found: {root / PDK} (set PDK_ROOT to the folder holding {PDK})")
    return root


def kit_dir() -> Path:
    return pdk_root() / PDK


def stdcell_spice() -> Path:
    return kit_dir() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def sim_env() -> dict:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = PDK
    env["OMP_NUM_THREADS"] = "1"
    return env


def prepare_rundir(path: Path) -> Path:
    """A folder with a copy of the kit's .spiceinit (+ num_threads=1, see KIT-FACTS)."""
    path.mkdir(parents=True, exist_ok=True)
    src = kit_dir() / "libs.tech/ngspice/.spiceinit"
    if not src.is_file():
        raise EpricError(f"kit file missing: {src}")
    text = src.read_text() + "\n* epric: one thread per ngspice process under a pool\nset num_threads=1\n"
    dst = path / ".spiceinit"
    if not dst.exists() or dst.read_text() != text:
        atomic_write(dst, text)
    return path


def atomic_write(path: Path, text: str) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def sha(text: str | bytes) -> str:
    if isinstance(text, str):
        text = text.encode()
    return hashlib.sha256(text).hexdigest()[:16]
