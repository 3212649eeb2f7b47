"""The committed Verilog models run in Icarus on the benches' own PRBS7 streams: the model's bits
are compared with the extracted netlist's (tests) so that a model that is not the circuit fails."""
from __future__ import annotations

import subprocess
import tempfile
from pathlib import Path

from . import bench, kit, prbs
from .kit import BUILD, REPO
from .results import FlowError
from .topology import CLOCK


def verilog_model_bits(rec, n: int) -> list[int]:
    """Run the cell's committed Verilog model in Icarus on the same PRBS7 streams; the output
    bit (Z_P) at the end of each bit period."""
    cell, topo = rec.name, rec.topology
    vfile = REPO / "cells" / cell / f"{cell}.v"
    if not vfile.exists():
        raise FlowError(f"{vfile} missing: run `make views`")
    ins = topo.bench_inputs
    ports = bench.parse_subckt(rec.cdl, cell)[0]
    (BUILD / "vsim").mkdir(parents=True, exist_ok=True)
    # a folder of its own per call: tests of the same cell run in parallel (pytest -n)
    work = Path(tempfile.mkdtemp(prefix=f"{cell}_", dir=BUILD / "vsim"))
    lines = ["`timescale 1ps/1fs", "module tb;"]
    for p in ports:
        lines.append(f"  {'wire' if p[:2] in ('Z_', 'Q_') or p in ('VDD', 'VSS') else 'reg'} {p};")
    lines.append(f"  {cell} dut ({', '.join(f'.{p}({p})' for p in ports)});")
    streams = {pin: (prbs.stream(s, n) if s != CLOCK else []) for pin, (s, _) in ins.items()}
    out = topo.output_stem + "_P"
    clocks = topo.clock_pins
    lines += ["  integer k;", "  initial begin", "    VBIAS = 1'b1;"]
    # one bit = 1000 time units; the clock as the bench draws it: rising clock_rise into the
    # bit, falling half a bit later (at the next bit's start when that is where it falls)
    rise = round(1000 * bench.clock_rise(topo)) if clocks else 0
    fall = rise + 500
    for k in range(n):
        if fall >= 1000:
            for pin in clocks:
                lines.append(f"    {pin}_P = 1'b0; {pin}_N = 1'b1;")
        for pin, bits in streams.items():
            if pin not in clocks and ins[pin][1] == "cmos":       # one single-ended pin
                lines.append(f"    {pin} = 1'b{bits[k]};")
            elif pin not in clocks:
                lines.append(f"    {pin}_P = 1'b{bits[k]}; {pin}_N = 1'b{1 - bits[k]};")
            elif k == 0:
                lines.append(f"    {pin}_P = 1'b0; {pin}_N = 1'b1;")
        if not clocks:
            lines.append("    #990;")
        elif fall >= 1000:
            lines.append(f"    #{rise};")
            lines += [f"    {pin}_P = 1'b1; {pin}_N = 1'b0;" for pin in clocks]
            lines.append(f"    #{990 - rise};")
        else:
            lines.append(f"    #{rise};")
            lines += [f"    {pin}_P = 1'b1; {pin}_N = 1'b0;" for pin in clocks]
            lines.append("    #500;")
            lines += [f"    {pin}_P = 1'b0; {pin}_N = 1'b1;" for pin in clocks]
            lines.append(f"    #{490 - rise};")
        lines.append(f"    $display(\"%b\", {out}); #10;")
    lines += ["    $finish;", "  end", "endmodule"]
    tb = work / "tb.v"
    tb.write_text("\n".join(lines) + "\n")
    exe = work / "tb.vvp"
    p = subprocess.run([kit.tool("iverilog"), "-g2012", "-o", str(exe), str(tb), str(vfile)],
                       capture_output=True, text=True)
    if p.returncode:
        raise FlowError(f"iverilog failed on {vfile}: {p.stderr.strip()}")
    p = subprocess.run([kit.tool("vvp"), "-n", str(exe)], capture_output=True, text=True)
    bits = [int(x) for x in p.stdout.split() if x in ("0", "1")]
    if len(bits) != n:
        raise FlowError(f"Verilog model of {cell} gave {len(bits)} bits, expected {n}")
    return bits


def model_mismatches(rec, m: dict) -> int:
    """Bits where the simulated (extracted) output differs from the committed Verilog model's."""
    i0 = m["bit_index0"]
    model = verilog_model_bits(rec, len(m["bits_out"]) + i0)
    return sum(1 for i, b in enumerate(m["bits_out"]) if b != model[i0 + i])
