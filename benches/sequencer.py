#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sequencer.py  Icarus bench of the sequencer, RTL and kit cells
# ---------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

# The bench writes only in its run folder, so no bytecode cache in the tree.
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benchlib import logic
from benchlib.spice import record_cpu

TESTBENCH    = ROOT / "benches/sequencer/sequencer_tb.sv"
RTL          = ROOT / "rtl/tanrota_sequencer.sv"
SYNTH_SCRIPT = "scripts/synth_sequencer.ys"
CELL_MODELS  = ("primitives.v", "sky130_fd_sc_hd.v")
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
TOOLS        = ("yosys", "iverilog", "vvp")
TIMEOUT_S    = 120
SHOWN        = 10


class BenchError(RuntimeError):
    pass


def tail(path, lines=20):
    text = path.read_text(errors="replace").splitlines() if path.exists() else []
    return "\n".join(text[-lines:])


def call(command, folder, log_name, stdout_name=None, cwd=None, env=None, stdin=None):
    log = folder / log_name
    output = folder / stdout_name if stdout_name else log
    try:
        with open(log, "w") as err, open(stdin or os.devnull) as source:
            out = open(output, "w") if stdout_name else err
            with out:
                result = subprocess.run(command, cwd=cwd or folder, env=env, stdout=out, stderr=err,
                                        stdin=source, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s, see {log}") from None
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n{tail(log)}")
    return output


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def synthesise(folder):
    # the same call as make netlists
    env = dict(os.environ, TMPDIR="/tmp")
    netlist = call(["yosys", "-q", "-c", SYNTH_SCRIPT], folder, "synth.log",
                   stdout_name="sequencer.json", cwd=ROOT, env=env)
    try:
        data = json.loads(netlist.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"synthesis wrote no readable JSON: {error}") from None

    # The testbench loads states through the flip-flops' D pins, so they get
    # fixed names here. Nothing else in the netlist changes.
    flops = logic.state_flops(data)
    script = ["read_json sequencer.json", "cd tanrota_sequencer"]
    script += [f"rename {name} state_flop_{index}" for index, name in enumerate(flops)]
    script += ["cd ..", "write_verilog -noattr sequencer_netlist.v"]
    (folder / "convert.ys").write_text("\n".join(script) + "\n")
    call(["yosys", "-q", "-s", "convert.ys"], folder, "convert.log")
    return netlist, folder / "sequencer_netlist.v"


def compare_spice(folder, netlist, spice):
    # The analog benches simulate the SPICE netlist that make netlists wrote
    # from the same synthesis. A stale one would leave these figures about
    # another circuit.
    fresh = folder / "sequencer_fresh.spice"
    call([sys.executable, "scripts/spice_from_json.py", str(fresh)], folder, "spice.log",
         cwd=ROOT, stdin=netlist)
    built = logic.subckt_cells(fresh.read_text())
    given = logic.subckt_cells(spice.read_text())
    if built != given:
        stale = [" ".join(cell) for cell in given if cell not in built]
        raise BenchError(f"{spice} does not hold the synthesised sequencer (make netlists), "
                         f"{len(stale)} of its {len(given)} cells differ: {'; '.join(stale[:3])}")


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def simulate(folder, tools, view, sources, defines=()):
    compiler, runtime = tools
    program = f"{view}.vvp"
    call([str(compiler), "-g2012", "-s", "sequencer_tb", "-o", program, *defines,
          str(TESTBENCH), *map(str, sources)], folder, f"{view}_compile.log")
    log = call([str(runtime), "-n", program], folder, f"{view}_sim.err", stdout_name=f"{view}.log")
    return logic.read_log(log.read_text(errors="replace"), view)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if name not in os.environ:
            sys.exit(f"sequencer: {name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    record_cpu(folder)
    spice = Path(os.environ["SIGNOFF_NETLIST"])
    folder.mkdir(parents=True, exist_ok=True)

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        sys.exit(f"sequencer: missing tool {', '.join(missing)}")

    # Two Icarus installations can sit on one PATH, and a program compiled by
    # one release may not run under the other's vvp.
    compiler = Path(shutil.which("iverilog"))
    runtime = compiler.parent / "vvp"
    if not runtime.is_file():
        sys.exit(f"sequencer: no vvp beside {compiler}")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    cell_models = [models / name for name in CELL_MODELS]
    for path in cell_models:
        if not path.is_file():
            sys.exit(f"sequencer: missing cell model {path}")

    try:
        netlist, verilog = synthesise(folder)
        compare_spice(folder, netlist, spice)
        tools = (compiler, runtime)
        results = [simulate(folder, tools, "rtl", [RTL]),
                   simulate(folder, tools, "netlist", [verilog, *cell_models],
                            ("-DGATES", *CELL_DEFINES))]
    except (BenchError, logic.LogicError, OSError) as error:
        sys.exit(f"sequencer: {error}")

    for result in results:
        print(f"{result.view}: {result.errors} of {result.checks} checks failed, "
              f"{result.unknown_bits} unknown output bits after reset")
        for line in result.failures[:SHOWN]:
            print(f"  {line}")
        if len(result.failures) > SHOWN:
            print(f"  ... {len(result.failures) - SHOWN} more in {result.view}.log")

    print(f"errors = {sum(result.errors for result in results)}")
    print(f"unknown_bits = {sum(result.unknown_bits for result in results)}")


if __name__ == "__main__":
    main()
