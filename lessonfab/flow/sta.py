"""OpenSTA on the routed netlist and its SPEF, one Liberty corner at a time: worst
setup/hold slack, TNS, clock-to-Q of every flip-flop kind, unconstrained endpoints and
unmapped cells."""
import re
import subprocess
from pathlib import Path

from ..cells import REGISTRY



def script(lib: Path, netlist: Path, sdc: Path, spef: Path, top: str) -> str:
    ffs = {n: s.seq for n, s in REGISTRY.items() if s.kind == "seq"}
    lines = [f"read_liberty {lib}", f"read_verilog {netlist}", f"link_design {top}",
             f"read_sdc {sdc}", f"read_spef {spef}", "set_propagated_clock [all_clocks]",
             "set unmapped 0",
             "foreach c [get_cells *] { if {[get_lib_cells -quiet [get_property $c ref_name]] == \"\"} { incr unmapped } }",
             'puts "LF unmapped $unmapped"',
             'puts "LF cells [llength [get_cells *]]"',
             'puts "LF setup_ws [sta::format_time [sta::worst_slack_cmd max] 4]"',
             'puts "LF hold_ws [sta::format_time [sta::worst_slack_cmd min] 4]"',
             'puts "LF setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"',
             'puts "LF hold_tns [sta::format_time [sta::total_negative_slack_cmd min] 4]"']
    for ff, (clk, _, q) in ffs.items():
        # clock-to-Q as the timer computes it on each instance (routed load, SPEF)
        lines.append(f'foreach c [get_cells -quiet -filter "ref_name == {ff}" *] {{ '
                     f'puts "LF c2q {ff} [get_full_name $c]"; report_dcalc -from [get_pins [get_full_name $c]/{clk}] '
                     f'-to [get_pins [get_full_name $c]/{q}] -max -digits 4; puts "LF c2q_end" }}')
    lines += ['puts "LF unconstrained_begin"', "check_setup -verbose -unconstrained_endpoints",
              'puts "LF unconstrained_end"',
              "report_checks -path_delay max -fields {slew cap} -digits 4", "exit"]
    return "\n".join(lines) + "\n"


def parse(text: str) -> dict:
    res = {"c2q": {}, "unconstrained": []}
    inside = False
    c2q = re.compile(r"^LF c2q (\S+) (\S+)")
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.startswith("LF unconstrained_begin"):
            inside = True
            continue
        if line.startswith("LF unconstrained_end"):
            inside = False
            continue
        if inside and line.strip() and not line.startswith("Warning"):
            res["unconstrained"].append(line.strip())
            continue
        m = c2q.match(line)
        if m:   # report_dcalc text up to its end marker: the larger of the rise and fall delays
            j = next(k for k in range(i, len(lines)) if lines[k].startswith("LF c2q_end"))
            vals = [float(v) for v in re.findall(r"Delay\s*=\s*([-\d.]+)", " ".join(lines[i:j]))]
            if vals:
                res["c2q"].setdefault(m.group(1), []).append(max(vals))
            continue
        if line.startswith("LF c2q_end"):
            continue
        if line.startswith("LF "):
            _, k, v = line.split(None, 2)
            try:
                res[k] = float(v) if k not in ("unmapped", "cells") else int(v)
            except ValueError:
                res[k] = v
    return res


def run(lib: Path, netlist: Path, sdc: Path, spef: Path, top: str, log: Path) -> dict:
    tcl = log.with_suffix(".tcl")
    tcl.write_text(script(lib, netlist, sdc, spef, top))
    p = subprocess.run(["sta", "-no_init", "-no_splash", str(tcl)], capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0 or "LF setup_ws" not in p.stdout:
        raise RuntimeError(f"OpenSTA failed on {lib.name}: read {log}")
    res = parse(p.stdout)
    res["errors"] = [l for l in (p.stdout + p.stderr).splitlines() if l.startswith("Error")]
    res["link_warnings"] = [l for l in (p.stdout + p.stderr).splitlines()
                            if l.startswith("Warning") and ("not found" in l or "unknown" in l)]
    return res
