"""Netlist formats read and written by ring and dcalc: structural Verilog and SPEF."""
from pathlib import Path

from epric import EpricError


def read_text(path: Path, what: str) -> str:
    """The text of a netlist file; a binary or non-UTF-8 file is one error naming the file and
    the first bad byte (a gzipped or binary SPEF, a Verilog saved in another encoding)."""
    path = Path(path)
    if not path.is_file():
        raise EpricError(f"file not found: {path}")
    data = path.read_bytes()
    hint = " (gzip: gunzip it first)" if data[:2] == b"\x1f\x8b" else ""
    nul = data.find(b"\0")
    if nul >= 0:
        raise EpricError(f"{path}: binary data at byte {nul} (NUL): not a text {what}{hint}")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as e:
        line = data[:e.start].count(b"\n") + 1
        raise EpricError(f"{path}:{line}: byte 0x{data[e.start]:02x} at offset {e.start} is not UTF-8 text: "
                         f"not a text {what}{hint}") from None
