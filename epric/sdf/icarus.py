"""Icarus Verilog replay of the SDF epric writes.

The kit's sg13g2_stdcell.v has specify blocks but does not compile in Icarus as shipped (`ifnone`
with edge-sensitive paths, ../shared/KIT-FACTS.md): kit_verilog() writes a run-time copy under
build/ without those lines and with `timescale 1ns/1fs (fine enough that rounding each delay to
the precision costs nothing against the 1 ps per stage the ring check asks); it is never committed.
A ring is replayed with `iverilog -g2012 -gspecify -ginterconnect -Tmax` and $sdf_annotate; the
period is measured between rising edges of the enable stage's output.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from epric import EpricError

from epric import kit
from epric.kit import atomic_write

TIMESCALE = "`timescale 1ns/1fs"
K1, K2 = 4, 14          # rising edges of the probe between which the period is measured


def kit_verilog_source() -> Path:
    return kit.kit_dir() / "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"


def kit_verilog(out_dir: Path) -> Path:
    """build/.../sg13g2_stdcell_icarus.v: the kit's Verilog (cells and its UDP file) without the
    `ifnone` paths (each `ifnone` line and the path it guards) and with one timescale, 1ns/1fs."""
    src = kit_verilog_source()
    udp = src.with_name("sg13g2_udp.v")
    for f in (src, udp):
        if not f.is_file():
            raise EpricError(f"kit file missing: {f}")
    lines, out, skip = udp.read_text().splitlines() + src.read_text().splitlines(), [TIMESCALE], False
    for ln in lines:
        if skip:
            skip = not ln.rstrip().endswith(";")
            continue
        if re.match(r"^\s*ifnone\b", ln):
            skip = not ln.rstrip().endswith(";")
            continue
        if ln.strip().startswith("`timescale"):
            continue
        out.append(ln)
    dst = Path(out_dir) / "sg13g2_stdcell_icarus.v"
    atomic_write(dst, "\n".join(out) + "\n")
    return dst


RING_TB = """{ts}
// epric sdf: Icarus replay of {design} with {sdf}
module epric_tb;
  reg en = 1'b0;
  {design} dut (.en(en));
  integer k = 0;
  realtime t1, t2;
  initial begin
    $sdf_annotate("{sdf}", dut);
    #({t_en}) en = 1'b1;
  end
  always @(posedge dut.{probe}) begin
    k = k + 1;
    if (k == {k1}) t1 = $realtime;
    if (k == {k2}) begin
      t2 = $realtime;
      $display("EPRIC_PERIOD %.9f", (t2 - t1) / {n});
      $finish;
    end
  end
  initial begin
    #({t_max}) $display("EPRIC_NO_OSCILLATION");
    $finish;
  end
endmodule
"""


def run_ring(vfile: Path, sdf_path: Path, cells_v: list, workdir: Path, loop_s: float, probe="n0") -> float:
    """Simulated period (s) of a ring with its SDF; loop_s (s) sizes the run."""
    vfile, workdir = Path(vfile), Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    design = vfile.stem
    t_en = 3 * loop_s * 1e9 + 1.0
    tb = RING_TB.format(ts=TIMESCALE, design=design, sdf=Path(sdf_path).resolve(), t_en=f"{t_en:.3f}",
                        probe=probe, k1=K1, k2=K2, n=K2 - K1, t_max=f"{t_en + 4 * (K2 + 2) * loop_s * 1e9:.3f}")
    tbf = workdir / f"{design}_tb.v"
    atomic_write(tbf, tb)
    dut = workdir / f"{design}_icarus.v"
    atomic_write(dut, TIMESCALE + "\n" + vfile.read_text())
    exe = workdir / f"{design}.vvp"
    srcs = [str(x) for x in cells_v] + [str(dut), str(tbf)]
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-Tmax", "-o", str(exe), *srcs],
                       capture_output=True, text=True)
    if p.returncode:
        raise EpricError(f"iverilog failed on {design}: {(p.stdout + p.stderr)[-800:]}")
    p = subprocess.run(["vvp", "-n", str(exe.resolve())], capture_output=True, text=True, cwd=workdir)
    text = p.stdout + p.stderr
    atomic_write(workdir / f"{design}_icarus.log", text)
    if "EPRIC_NO_OSCILLATION" in text or "EPRIC_PERIOD" not in text:
        raise EpricError(f"Icarus: ring {design} did not oscillate with {sdf_path} (log {workdir / (design + '_icarus.log')})")
    if re.search(r"(?i)\b(warning|error)\b.*sdf", text):
        raise EpricError(f"Icarus: SDF messages for {sdf_path}: " + text[-800:])
    return float(re.search(r"EPRIC_PERIOD\s+(\S+)", text).group(1)) * 1e-9


VECTOR_TB = """{ts}
// epric sdf: {design} clocked at {period_ns} ns with seeded random vectors{sdf_note}
module epric_tb;
  reg {clock} = 1'b0;
{regs}
{wires}
  {design} dut ({conns});
  integer k;
  initial begin
{annotate}    {reset_init}
    for (k = 0; k < {cycles}; k = k + 1) begin
      #({half_ns}) {clock} = 1'b1;
      #({half_ns}) {clock} = 1'b0;
    end
    $finish;
  end
  // new inputs a quarter period after each falling clock edge, outputs sampled just before each rise
  always @(negedge {clock}) begin
    #({quarter_ns});
{drive}
  end
  always @(posedge {clock}) $display("EPRIC_OUT %0d{fmt}", k{outs});
endmodule
"""


def run_vectors(vfile: Path, srcs: list, workdir: Path, clock: str, period: float, cycles=40, reset=None,
                sdf_path=None, seed=1) -> list:
    """Output lines (one per rising clock edge, the outputs just before it) of a clocked netlist
    with seeded random inputs; with sdf_path the SDF is annotated (`-gspecify -ginterconnect`),
    without it every cell is zero-delay.  reset: an active-low port held low for the first cycle."""
    from epric.netlist import verilog
    vfile, workdir = Path(vfile), Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    d = verilog.read_design(vfile)
    ins = [p for p, v in d.ports.items() if v == "input" and p != clock]
    outs = [p for p, v in d.ports.items() if v == "output"]
    vec = lambda p: re.sub(r"\[(\d+)\]$", r"_\1", p)          # a bus bit as a testbench reg name
    drive = "\n".join(f"    {vec(p)} = 1'b1;" if p == reset else f"    {vec(p)} = $random(seed) & 1;" for p in ins)
    buses = {}
    for p in d.ports:
        m = re.match(r"(.+)\[(\d+)\]$", p)
        buses.setdefault(m.group(1) if m else p, []).append(p)
    conns = []
    for base, bits in buses.items():
        if base == clock:
            conns.append(f".{base}({clock})")
        elif len(bits) == 1 and bits[0] == base:
            conns.append(f".{base}({vec(base)})")
        else:
            msb_first = sorted(bits, key=lambda x: -int(x.rsplit("[", 1)[1].rstrip("]")))
            conns.append(f".{base}({{" + ", ".join(vec(b) for b in msb_first) + "})")
    half, quarter = period / 2 * 1e9, period / 4 * 1e9
    tb = VECTOR_TB.format(
        ts=TIMESCALE, design=d.name, period_ns=f"{period * 1e9:.4f}", clock=clock,
        sdf_note=f", SDF {Path(sdf_path).name}" if sdf_path else ", zero delay",
        regs="\n".join(f"  reg {vec(p)} = 1'b0;" for p in ins) + f"\n  integer seed = {seed};",
        wires="\n".join(f"  wire {vec(p)};" for p in outs), conns=", ".join(conns),
        annotate=f'    $sdf_annotate("{Path(sdf_path).resolve()}", dut);\n' if sdf_path else "",
        reset_init=(f"{vec(reset)} = 1'b0;" if reset else ""), cycles=cycles, half_ns=f"{half:.6f}",
        quarter_ns=f"{quarter:.6f}", drive=drive, fmt=" %b" * len(outs), outs="".join(f", {vec(p)}" for p in outs))
    tag = "sdf" if sdf_path else "zero"
    tbf = workdir / f"{d.name}_{tag}_tb.v"
    atomic_write(tbf, tb)
    dut = workdir / f"{d.name}_icarus.v"
    atomic_write(dut, TIMESCALE + "\n" + vfile.read_text())
    exe = workdir / f"{d.name}_{tag}.vvp"
    flags = ["-gspecify", "-ginterconnect", "-Tmax"] if sdf_path else []
    p = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(exe), *map(str, srcs), str(dut), str(tbf)],
                       capture_output=True, text=True)
    if p.returncode:
        raise EpricError(f"iverilog failed on {d.name}: {(p.stdout + p.stderr)[-800:]}")
    p = subprocess.run(["vvp", "-n", str(exe.resolve())], capture_output=True, text=True, cwd=workdir)
    atomic_write(workdir / f"{d.name}_{tag}.log", p.stdout + p.stderr)
    lines = [ln.split(None, 2)[2] if len(ln.split()) > 2 else "" for ln in p.stdout.splitlines()
             if ln.startswith("EPRIC_OUT")]
    if len(lines) != cycles:
        raise EpricError(f"Icarus run of {d.name} ({tag}) printed {len(lines)} of {cycles} cycles; log "
                         f"{workdir / (d.name + '_' + tag + '.log')}")
    return lines
