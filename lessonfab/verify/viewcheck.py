"""Read the written views back with the tools that use them."""
import re
import subprocess
import tempfile
from pathlib import Path

from .tools import tool

PROBE_CELL, PROBE_IN, PROBE_OUT = "inv_x1", "A", "Y"


def liberty_table(lib_text: str, cell: str, pin: str, related: str, table: str, when: str | None = None) -> tuple:
    """(index_1, index_2, values) of one NLDM table in a Liberty text: the first timing
    group of that related pin, or the one with `when : "<when>"` when given ("": the
    first one without a when)."""
    m = re.search(rf"cell \(\"?{cell}\"?\) \{{(.*?)\n  \}}", lib_text, re.S)
    if not m:
        raise ValueError(f"no cell {cell} in the Liberty")
    p = re.search(rf"pin \({pin}\) \{{(.*?)\n    \}}", m.group(1), re.S)
    for t in re.finditer(r"timing \(\) \{(.*?)\n      \}", p.group(1), re.S):
        cond = re.search(r'when : "([^"]*)"', t.group(1))
        if f'related_pin : "{related}"' in t.group(1) and (when is None or (cond.group(1) if cond else "") == when):
            v = re.search(rf"{table} \((\w+)\) \{{(.*?values \(.*?\);)", t.group(1), re.S)
            body = v.group(2)
            rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', body.split("values", 1)[1])]
            idx = body if "index_1" in body else re.search(
                rf"lu_table_template \({v.group(1)}\) \{{(.*?)\}}", lib_text, re.S).group(1)
            i1 = [float(x) for x in re.search(r'index_1 \("([^"]+)"\)', idx).group(1).split(",")]
            i2 = [float(x) for x in re.search(r'index_2 \("([^"]+)"\)', idx).group(1).split(",")]
            return i1, i2, rows
    raise ValueError(f"no timing {related}->{pin} in {cell}")


def timing_whens(lib_text: str, cell: str, pin: str, related: str) -> list:
    """The `when` of every timing group related_pin -> pin (None: unconditional)."""
    m = re.search(rf"cell \(\"?{cell}\"?\) \{{(.*?)\n  \}}", lib_text, re.S)
    p = re.search(rf"pin \({pin}\) \{{(.*?)\n    \}}", m.group(1), re.S)
    out = []
    for t in re.finditer(r"timing \(\) \{(.*?)\n      \}", p.group(1), re.S):
        if f'related_pin : "{related}"' in t.group(1):
            w = re.search(r'when : "([^"]*)"', t.group(1))
            out.append(w.group(1) if w else None)
    return out


def worst_delay(lib_text: str, cell: str, pin: str, related: str, slew: float, load: float) -> tuple:
    """(ns, table, when): the largest cell_rise/cell_fall of every timing group
    related -> pin at (slew, load), interpolated as a timer would."""
    worst = (-1.0, None, None)
    for w in timing_whens(lib_text, cell, pin, related):
        for table in ("cell_rise", "cell_fall"):
            i1, i2, v = liberty_table(lib_text, cell, pin, related, table, when=w or "")
            d = lookup(i1, i2, v, slew, load)
            if d > worst[0]:
                worst = (d, table, w)
    return worst


def sta_reads(lib: Path) -> dict:
    """OpenSTA reads the Liberty, times one inv_x1 at a table point, and must give the
    table's own cell_rise / cell_fall back (within 0.5 ps)."""
    i1, i2, rise = liberty_table(lib.read_text(), PROBE_CELL, PROBE_OUT, PROBE_IN, "cell_rise")
    _, _, fall = liberty_table(lib.read_text(), PROBE_CELL, PROBE_OUT, PROBE_IN, "cell_fall")
    si, li = 1, 2
    with tempfile.TemporaryDirectory() as d:
        Path(d, "top.v").write_text(f"module top(input a, output y);\n  {PROBE_CELL} u1 (.{PROBE_IN}(a), "
                                    f".{PROBE_OUT}(y));\nendmodule\n")
        Path(d, "run.tcl").write_text(
            f"read_liberty {lib}\nread_verilog top.v\nlink_design top\n"
            f"set_input_transition {i1[si]} [get_ports a]\nset_load {i2[li]} [get_ports y]\n"
            "report_dcalc -from u1/A -to u1/Y -digits 6\nexit\n")
        p = subprocess.run([tool("sta"), "-no_init", "-exit", "run.tcl"], cwd=d, capture_output=True,
                           text=True, timeout=120)
    out = p.stdout + p.stderr
    if p.returncode or "Error" in out:
        return {"ok": False, "detail": f"sta failed on {lib.name}: {out.strip().splitlines()[-1] if out.strip() else p.returncode}"}
    got = [float(x) for x in re.findall(r"Delay\s*=\s*([\d.]+)", out)] or \
        [float(x) for x in re.findall(r"^\s*Table value\s*=\s*([\d.]+)", out, re.M)]
    want = (rise[si][li], fall[si][li])
    ok = len(got) >= 2 and all(any(abs(g - w) < 5e-4 for g in got) for w in want)
    return {"ok": ok, "detail": f"OpenSTA delays {got[:2]} ns, table {list(want)} ns at slew {i1[si]} ns, "
                                f"load {i2[li]} pF", "raw": out[-2000:]}


def yosys_reads(lib: Path) -> dict:
    p = subprocess.run([tool("yosys"), "-q", "-p", f"read_liberty -lib {lib}"], capture_output=True,
                       text=True, timeout=120, env={"TMPDIR": "/tmp", "PATH": __import__("os").environ["PATH"]})
    ok = p.returncode == 0
    return {"ok": ok, "detail": "Yosys read_liberty -lib: ok" if ok else
            f"Yosys read_liberty -lib {lib.name} failed: {(p.stderr or p.stdout).strip()[:200]}"}


def lookup(i1, i2, values, x: float, y: float) -> float:
    """Bilinear interpolation in an NLDM table (as a timer does inside its axes)."""
    def seg(axis, v):
        k = max(0, min(len(axis) - 2, sum(1 for a in axis if a <= v) - 1))
        return k, (v - axis[k]) / (axis[k + 1] - axis[k])
    i, fx = seg(i1, x)
    j, fy = seg(i2, y)
    top = values[i][j] * (1 - fy) + values[i][j + 1] * fy
    bot = values[i + 1][j] * (1 - fy) + values[i + 1][j + 1] * fy
    return top * (1 - fx) + bot * fx


def yosys_maps_dff(lib: Path, cell: str, others: tuple = ()) -> dict:
    """Yosys dfflibmap maps a plain $dff onto our flip-flop (the library's other
    flip-flops marked dont_use: dfflibmap otherwise takes the smallest)."""
    import os
    with tempfile.TemporaryDirectory() as d:
        Path(d, "r.v").write_text("module r(input clk, input d, output reg q);\n"
                                  "  always @(posedge clk) q <= d;\nendmodule\n")
        p = subprocess.run([tool("yosys"), "-p",
                            f"read_verilog r.v; proc; techmap; dfflibmap -liberty {lib}"
                            + "".join(f" -dont_use {o}" for o in others) + "; stat"], cwd=d,
                           capture_output=True, text=True, timeout=120,
                           env={"TMPDIR": "/tmp", "PATH": os.environ["PATH"]})
        stat = p.stdout.rsplit("Printing statistics", 1)[-1]
        ok = p.returncode == 0 and re.search(rf"^\s*1\s+.*\b{cell}\b|\b{cell}\b\s+1\b", stat, re.M) is not None
    return {"ok": bool(ok), "detail": f"dfflibmap mapped $dff onto {cell}" if ok else
            f"dfflibmap did not map onto {cell}: {(p.stderr or p.stdout).strip()[-200:]}"}


def yosys_default_dff(lib: Path, cells: tuple) -> str | None:
    """Which of cells Yosys dfflibmap maps a plain $dff onto with the Liberty as it is
    (its dont_use marks respected, nothing else excluded); None if none of them."""
    import os
    with tempfile.TemporaryDirectory() as d:
        Path(d, "r.v").write_text("module r(input clk, input d, output reg q);\n"
                                  "  always @(posedge clk) q <= d;\nendmodule\n")
        p = subprocess.run([tool("yosys"), "-p", f"read_verilog r.v; proc; techmap; dfflibmap -liberty {lib}; stat"],
                           cwd=d, capture_output=True, text=True, timeout=120,
                           env={"TMPDIR": "/tmp", "PATH": os.environ["PATH"]})
    stat = p.stdout.rsplit("Printing statistics", 1)[-1]
    return next((c for c in cells if re.search(rf"\b{c}\b", stat)), None)


def sta_times_ff(lib: Path, cell: str, clk: str = "CLK", d: str = "D", q: str = "Q") -> dict:
    """OpenSTA times a register-to-register path through two of our flip-flops and
    reports setup slack at 250 MHz."""
    with tempfile.TemporaryDirectory() as t:
        Path(t, "top.v").write_text(
            f"module top(input clk, input din, output dout);\n  wire q1;\n"
            f"  {cell} f1 (.{clk}(clk), .{d}(din), .{q}(q1));\n"
            f"  {cell} f2 (.{clk}(clk), .{d}(q1), .{q}(dout));\nendmodule\n")
        Path(t, "run.tcl").write_text(
            f"read_liberty {lib}\nread_verilog top.v\nlink_design top\n"
            "create_clock -name clk -period 4 [get_ports clk]\nset_input_delay 0 -clock clk [get_ports din]\n"
            "set_output_delay 0 -clock clk [get_ports dout]\nset_input_transition 0.174 [all_inputs]\n"
            "report_checks -from f1/CLK -to f2/D -digits 4\nreport_checks -from f1/CLK -to f2/D -path_delay min -digits 4\nexit\n")
        p = subprocess.run([tool("sta"), "-no_init", "-exit", "run.tcl"], cwd=t, capture_output=True,
                           text=True, timeout=120)
    out = p.stdout + p.stderr
    slacks = re.findall(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", out, re.M)
    ok = p.returncode == 0 and len(slacks) == 2 and "setup" in out.lower() and "hold" in out.lower()
    return {"ok": ok, "detail": f"f1 -> f2 at 250 MHz: setup slack {slacks[0][0]} ns, hold slack {slacks[1][0]} ns"
            if ok else f"OpenSTA could not time {cell}: {out.strip()[-300:]}"}


def sta_times_tristate(lib: Path, cell: str, data: str, enable: str, out: str) -> dict:
    """OpenSTA reads the three-state cell, finds its enable and disable arcs, and times a
    path through the enable pin: report_dcalc must give the Liberty's three_state_enable
    value back at a table point, and report_checks must see the enable pin's path."""
    text = lib.read_text()
    m = re.search(rf"cell \({cell}\) \{{(.*?)\n  \}}", text, re.S)
    body = m.group(1) if m else ""
    types = re.findall(r"timing_type : (\w+);", body)
    i1, i2, rise = _typed_table(body, text, enable, "three_state_enable", "cell_rise")
    si, li = 1, 1
    with tempfile.TemporaryDirectory() as d:
        Path(d, "top.v").write_text(f"module top(input a, input en, output z);\n  {cell} u1 (.{data}(a), .{enable}(en), "
                                    f".{out}(z));\nendmodule\n")
        Path(d, "run.tcl").write_text(
            f"read_liberty {lib}\nread_verilog top.v\nlink_design top\n"
            "create_clock -name clk -period 4\n"
            "set_input_delay 0 -clock clk [all_inputs]\nset_output_delay 0 -clock clk [all_outputs]\n"
            f"set_input_transition {i1[si]} [all_inputs]\nset_load {i2[li]} [get_ports z]\n"
            f"report_dcalc -from u1/{enable} -to u1/{out} -digits 6\n"
            "report_checks -from [get_ports en] -to [get_ports z] -digits 4\nexit\n")
        p = subprocess.run([tool("sta"), "-no_init", "-exit", "run.tcl"], cwd=d, capture_output=True,
                           text=True, timeout=120)
    out_text = p.stdout + p.stderr
    got = [float(x) for x in re.findall(r"Delay\s*=\s*(-?[\d.]+)", out_text)] or \
        [float(x) for x in re.findall(r"^\s*Table value\s*=\s*(-?[\d.]+)", out_text, re.M)]
    want = rise[si][li]
    arcs_ok = "three_state_enable" in types and "three_state_disable" in types
    path_ok = re.search(r"^\s*-?[\d.]+\s+slack \((MET|VIOLATED)\)", out_text, re.M) is not None
    ok = (p.returncode == 0 and "Error" not in out_text and arcs_ok and path_ok
          and any(abs(g - want) < 5e-4 for g in got))
    return {"ok": ok, "raw": out_text[-3000:],
            "detail": (f"OpenSTA: {cell} {enable}->{out} enable {want} ns at slew {i1[si]} ns, load {i2[li]} pF "
                       f"(report_dcalc {got[:4]}), disable arc read, path from {enable} timed") if ok else
            f"OpenSTA could not time {cell}'s three-state arcs: arcs {types}, dcalc {got[:4]} vs {want}; "
            f"{out_text.strip()[-300:]}"}


def _typed_table(cell_body: str, lib_text: str, related: str, timing_type: str, table: str) -> tuple:
    """(index_1, index_2, values) of one table of the timing group of a given type."""
    for t in re.finditer(r"timing \(\) \{(.*?)\n      \}", cell_body, re.S):
        g = t.group(1)
        if f'related_pin : "{related}"' in g and f"timing_type : {timing_type};" in g:
            v = re.search(rf"{table} \((\w+)\) \{{(.*?values \(.*?\);)", g, re.S)
            rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', v.group(2).split("values", 1)[1])]
            idx = re.search(rf"lu_table_template \({v.group(1)}\) \{{(.*?)\}}", lib_text, re.S).group(1)
            i1 = [float(x) for x in re.search(r'index_1 \("([^"]+)"\)', idx).group(1).split(",")]
            m2 = re.search(r'index_2 \("([^"]+)"\)', idx)
            i2 = [float(x) for x in m2.group(1).split(",")] if m2 else []
            return i1, i2, rows
    raise ValueError(f"no {timing_type} timing from {related}")


def sta_times_latch(lib: Path, cell: str, en: str = "WE", d: str = "D", q: str = "Q") -> dict:
    """OpenSTA times a latch-to-latch path: din -> l1 -> l2, both enabled by one clock at
    50 MHz; it must report the path into l2's D (setup to l2's closing edge) with a slack
    and l1 as a latch (its D -> Q arc, time borrowing when D arrives while it is open)."""
    with tempfile.TemporaryDirectory() as t:
        Path(t, "top.v").write_text(
            f"module top(input we, input din, output dout);\n  wire q1;\n"
            f"  {cell} l1 (.{en}(we), .{d}(din), .{q}(q1));\n"
            f"  {cell} l2 (.{en}(we), .{d}(q1), .{q}(dout));\nendmodule\n")
        Path(t, "run.tcl").write_text(
            f"read_liberty {lib}\nread_verilog top.v\nlink_design top\n"
            "create_clock -name we -period 20 [get_ports we]\nset_input_delay 1 -clock we [get_ports din]\n"
            "set_output_delay 0 -clock we [get_ports dout]\nset_input_transition 0.174 [all_inputs]\n"
            "report_checks -to l2/D -digits 4\nreport_checks -through l1/Q -digits 4\nexit\n")
        p = subprocess.run([tool("sta"), "-no_init", "-exit", "run.tcl"], cwd=t, capture_output=True,
                           text=True, timeout=120)
    out = p.stdout + p.stderr
    slacks = re.findall(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", out, re.M)
    borrow = re.search(r"actual time borrow\s+(-?[\d.]+)", out)
    setup = re.search(r"library setup time\s+(-?[\d.]+)", out)
    ok = (p.returncode == 0 and len(slacks) >= 1 and "l2/D" in out and "l1/Q" in out and "Warning: " not in out
          and "level-sensitive latch" in out and borrow is not None and setup is not None)
    return {"ok": ok, "detail": f"l1 -> l2 (enable WE, 50 MHz): l1 and l2 level-sensitive, slack {slacks[0][0]} ns "
            f"into l2/D after borrowing {borrow.group(1)} ns (the Liberty's setup to WE closing "
            f"{abs(float(setup.group(1))):.4f} ns)"
            if ok else f"OpenSTA could not time {cell}: {out.strip()[-300:]}", "raw": out[-3000:]}


def yosys_maps_latch(lib: Path, cell: str) -> dict:
    """Yosys maps a plain D latch (always @* if (en) q = d) onto the latch by dfflibmap."""
    import os
    with tempfile.TemporaryDirectory() as d:
        Path(d, "r.v").write_text("module r(input en, input d, output reg q);\n"
                                  "  always @* if (en) q = d;\nendmodule\n")
        p = subprocess.run([tool("yosys"), "-p", f"read_verilog r.v; proc; techmap; dfflibmap -liberty {lib}; stat"], cwd=d,
                           capture_output=True, text=True, timeout=120,
                           env={"TMPDIR": "/tmp", "PATH": os.environ["PATH"]})
        stat = p.stdout.rsplit("Printing statistics", 1)[-1]
        ok = p.returncode == 0 and re.search(rf"^\s*1\s+.*\b{cell}\b|\b{cell}\b\s+1\b", stat, re.M) is not None
    return {"ok": bool(ok), "detail": f"dfflibmap mapped a $dlatch onto {cell}" if ok else
            f"dfflibmap did not map a latch onto {cell}: {(p.stderr or p.stdout).strip()[-200:]}"}


def yosys_maps_clear_dff(lib: Path, cell: str) -> dict:
    """A register with an asynchronous active-low reset (Yosys $_DFF_PN0_) maps onto our
    flip-flop with a clear, with every cell of the library allowed: no other cell can
    implement it, and nothing may stay unmapped."""
    import os
    with tempfile.TemporaryDirectory() as d:
        Path(d, "r.v").write_text("module r(input clk, input rst_n, input d, output reg q);\n"
                                  "  always @(posedge clk or negedge rst_n)\n"
                                  "    if (!rst_n) q <= 1'b0; else q <= d;\nendmodule\n")
        p = subprocess.run([tool("yosys"), "-p", f"read_verilog r.v; proc; techmap; opt; stat; "
                            f"dfflibmap -liberty {lib}; stat"], cwd=d, capture_output=True, text=True,
                           timeout=120, env={"TMPDIR": "/tmp", "PATH": os.environ["PATH"]})
        before, after = (p.stdout.split("Printing statistics") + ["", ""])[1:3]
        ok = (p.returncode == 0 and "$_DFF_PN0_" in before and "$_DFF_" not in after
              and re.search(rf"^\s*1\s+.*\b{cell}\b|\b{cell}\b\s+1\b", after, re.M) is not None)
    return {"ok": bool(ok), "detail": f"dfflibmap mapped $_DFF_PN0_ onto {cell}" if ok else
            f"dfflibmap did not map $_DFF_PN0_ onto {cell}: {(p.stderr or p.stdout).strip()[-300:]}"}


def sta_times_ff_clear(lib: Path, cell: str, clear: str, clk: str = "CLK", d: str = "D", q: str = "Q") -> dict:
    """OpenSTA times the clear of two of our flip-flops at 250 MHz: recovery and removal
    checks of RESET_B against CLK, and a path through the clear arc (rst_n -> f1/Q ->
    f2/D), each with a slack."""
    with tempfile.TemporaryDirectory() as t:
        Path(t, "top.v").write_text(
            f"module top(input clk, input rst_n, input din, output dout);\n  wire q1;\n"
            f"  {cell} f1 (.{clk}(clk), .{d}(din), .{clear}(rst_n), .{q}(q1));\n"
            f"  {cell} f2 (.{clk}(clk), .{d}(q1), .{clear}(rst_n), .{q}(dout));\nendmodule\n")
        Path(t, "run.tcl").write_text(
            # paths through a clear arc are searched only with this variable set
            f"set sta_preset_clear_arcs_enabled 1\nread_liberty {lib}\nread_verilog top.v\nlink_design top\n"
            "create_clock -name clk -period 4 [get_ports clk]\nset_input_delay 0.5 -clock clk [get_ports {din rst_n}]\n"
            "set_output_delay 0 -clock clk [get_ports dout]\nset_input_transition 0.174 [all_inputs]\n"
            f"report_checks -to f2/{clear} -digits 4\nreport_checks -to f2/{clear} -path_delay min -digits 4\n"
            f"report_checks -from [get_ports rst_n] -through f1/{q} -to f2/{d} -digits 4\nexit\n")
        p = subprocess.run([tool("sta"), "-no_init", "-exit", "run.tcl"], cwd=t, capture_output=True,
                           text=True, timeout=120)
    out = p.stdout + p.stderr
    slacks = re.findall(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", out, re.M)
    low = out.lower()
    ok = (p.returncode == 0 and len(slacks) == 3 and "recovery" in low and "removal" in low
          and re.search(rf"f1/{q} \(\S*{cell}\)", out) is not None)
    return {"ok": ok, "detail": f"recovery slack {slacks[0][0]} ns, removal slack {slacks[1][0]} ns, "
            f"rst_n -> f1/{q} -> f2/{d} slack {slacks[2][0]} ns at 250 MHz" if ok else
            f"OpenSTA could not time the clear of {cell}: {out.strip()[-400:]}", "raw": out[-4000:]}
