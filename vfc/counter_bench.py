"""Counter bench: the self-checking bench and the reset test, on the RTL and on the synthesised netlist"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

NETLIST = Path("build/counter_flow/results/sky130hd/counter/base/1_2_yosys.v")
OUT = Path("build/counter_bench")
RTL = [Path("rtl/vfc_model.sv"), Path("rtl/counter.sv")]
BENCH = Path("benches/counter_tb.sv")
RESET_BENCH = Path("benches/counter_reset_tb.sv")
WIDTH = 16

# seeds of the runs, each a phase of the two clocks and a draw of the model's jitter
BENCH_SEEDS = {"rtl": (1, 2), "gate": (1, 2, 3, 4, 5, 6)}
RESET_SEEDS = {"rtl": (1, 2), "gate": (1, 2, 3)}

# single-input cells that pass a net on unchanged
BUFFER = re.compile(r"sky130_fd_sc_hd__(buf|clkbuf|dlygate\w*|dlymetal\w*|clkdlybuf\w*)_\d+$")

# the kit's output pins
OUTPUTS = ("Q", "Q_N", "X", "Y", "SUM", "COUT", "HI", "LO", "GCLK")

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*?)\)\s*;", re.M | re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(\\\S+\s|[\w$\[\]:]+)\s*=\s*(\\\S+\s|[\w$\[\]:]+)\s*;", re.M)
RESULT = re.compile(r"^(\w+) = (\d+)$")


class BenchError(Exception):
    pass


@dataclass
class Cell:
    kind: str
    name: str
    pins: dict


def net_name(expression):
    """A net as written, without an escape's backslash and trailing space."""
    expression = expression.strip()
    return expression[1:].strip() if expression.startswith("\\") else expression


def parse_netlist(text):
    """The cells of a flat gate-level netlist and its plain net aliases (assign a = b)."""
    cells = []
    for kind, name, body in INSTANCE.findall(text):
        if kind in ("module", "input", "output", "inout", "wire", "reg", "assign"):
            continue
        pins = {pin: expression for pin, expression in PIN.findall(body)}
        if pins:
            cells.append(Cell(kind, net_name(name), pins))
    aliases = {}
    for left, right in ASSIGN.findall(text):
        aliases[net_name(left)] = net_name(right)
    return cells, aliases


def resolve(net, aliases):
    seen = set()
    while net in aliases and net not in seen:
        seen.add(net)
        net = aliases[net]
    return net


def is_flop(cell):
    return "CLK" in cell.pins and "D" in cell.pins and "Q" in cell.pins


def synchroniser_inputs(cells, aliases, width=WIDTH):
    """The D expressions of the first synchroniser stage, sync_meta[0] first.

    A flip-flop is taken by its output net, or else by its instance name, since synthesis
    may drop the wire's public name but keeps the register's name on the cell.
    """
    found = {}
    for cell in cells:
        if not is_flop(cell):
            continue
        for text in (resolve(net_name(cell.pins["Q"]), aliases), cell.name):
            match = re.match(r"sync_meta\[(\d+)\](\$|$)", text)
            if match:
                found.setdefault(int(match.group(1)), cell)
                break
    missing = [bit for bit in range(width) if bit not in found]
    if missing:
        raise BenchError(f"no sync_meta flip-flop for bit(s) {missing} in the netlist "
                         f"(looked for Q nets and instances named sync_meta[N])")
    return [found[bit].pins["D"].strip() for bit in range(width)]


def crossing_faults(cells, aliases, inputs, clock="vfc_clk"):
    """Each synchroniser input that is not a register of the clock's domain, through buffers at most.

    The kit's functional models give combinational cells no delay, so logic between the Gray
    register and the synchroniser shows no glitch in simulation; it is found here instead.
    """
    drivers = {}
    for cell in cells:
        for pin in OUTPUTS:
            if pin in cell.pins:
                drivers[resolve(net_name(cell.pins[pin]), aliases)] = cell

    def source(net):
        net = resolve(net_name(net), aliases)
        for _ in range(20):
            cell = drivers.get(net)
            if cell is None or not BUFFER.match(cell.kind):
                return net, cell
            net = resolve(net_name(cell.pins["A"]), aliases)
        return net, None

    faults = []
    for bit, expression in enumerate(inputs):
        net, cell = source(expression)
        if cell is None or not is_flop(cell) or resolve(net_name(cell.pins["Q"]), aliases) != net:
            kind = cell.kind if cell else "no cell"
            faults.append(f"sync_meta[{bit}] takes {net_name(expression)}, driven by {kind}, not a flip-flop")
            continue
        clock_net, _ = source(cell.pins["CLK"])
        if clock_net != clock:
            faults.append(f"sync_meta[{bit}] takes {net_name(expression)} from a flip-flop clocked by {clock_net}")
    return faults


def probe(inputs):
    """The include that names the synchroniser's input word for the bench, bit 15 first."""
    names = []
    for expression in reversed(inputs):
        expression = expression.strip()
        names.append(f"dut.{expression} " if expression.startswith("\\") else f"dut.{expression}")
    return "`define SYNC_WORD {" + ", ".join(names) + "}\n"


def read_result(text, name):
    """The count on the log's last line, which must read 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the log is empty")
    match = RESULT.match(lines[-1])
    if not match or match.group(1) != name:
        raise BenchError(f"the last line is not '{name} = N': {lines[-1][:120]!r}")
    return int(match.group(2))


@dataclass
class Run:
    label: str
    bench: Path
    top: str
    result: str
    level: str
    seed: int

    @property
    def name(self):
        return f"{self.label}_{self.level}_seed{self.seed}"


def runs():
    listed = []
    for level in ("rtl", "gate"):
        listed += [Run("bench", BENCH, "counter_tb", "failures", level, seed) for seed in BENCH_SEEDS[level]]
        listed += [Run("reset", RESET_BENCH, "counter_reset_tb", "unknowns", level, seed)
                   for seed in RESET_SEEDS[level]]
    return listed


def cell_models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [root / "primitives.v", root / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise BenchError(f"{path}: the kit's cell models are missing")
    return models


def simulate(run, netlist, out):
    """Compile and run one bench, and return its count."""
    folder = out / run.name
    folder.mkdir(parents=True, exist_ok=True)
    root = Path.cwd()
    command = ["iverilog", "-g2012", "-I", str(root / "rtl"), "-P", f"{run.top}.SEED={run.seed}",
               "-s", run.top, "-o", "sim.vvp"]
    if run.level == "gate":
        command += ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-DGATE_LEVEL", "-I", str(out)]
        command += [str(path) for path in cell_models()] + [str(netlist), str(root / RTL[0])]
    else:
        command += [str(root / path) for path in RTL]
    command.append(str(root / run.bench))
    (folder / "compile.cmd").write_text(" ".join(command) + "\n")
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        errors = [line for line in (compiled.stdout + compiled.stderr).splitlines() if "error" in line.lower()]
        raise BenchError(f"{run.name}: compilation failed: {'; '.join(errors[:3]) or compiled.returncode}")
    simulated = subprocess.run(["vvp", "-n", "sim.vvp"], cwd=folder, capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    (folder / "run.log").write_text(log)
    if simulated.returncode != 0:
        tail = [line for line in log.splitlines() if line.strip()][-1:] or ["no output"]
        raise BenchError(f"{run.name}: vvp exited with {simulated.returncode}: {tail[0][:160]}")
    return read_result(log, run.result)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(NETLIST), help="the flow's synthesised netlist of counter")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    args = parser.parse_args(argv)
    netlist = Path(args.netlist).resolve()
    out = Path(args.out).resolve()
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        if not netlist.is_file():
            raise BenchError(f"{netlist}: no synthesised netlist (run the counter's flow, or give --netlist)")

        # find the synchroniser in the netlist
        out.mkdir(parents=True, exist_ok=True)
        cells, aliases = parse_netlist(netlist.read_text())
        inputs = synchroniser_inputs(cells, aliases)
        (out / "counter_probe.svh").write_text(probe(inputs))
        faults = crossing_faults(cells, aliases, inputs)
        print(f"counter bench: netlist {netlist}, {len(cells)} cells, "
              f"synchroniser input {inputs[0].strip()} .. {inputs[-1].strip()}", flush=True)
        for fault in faults:
            print(f"counter bench: crossing: {fault}", flush=True)

        # run the benches
        counts = {}

        def one(run):
            start = time.monotonic()
            count = simulate(run, netlist, out)
            print(f"counter bench: {run.name}: {count} {run.result} ({time.monotonic() - start:.1f} s)", flush=True)
            return run, count

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for run, count in pool.map(one, runs()):
                counts[run.name] = (run.result, count)
    except (BenchError, OSError) as error:
        print(f"counter bench: failed: {error}", file=sys.stderr)
        return 1

    failures = sum(count for result, count in counts.values() if result == "failures")
    unknowns = sum(count for result, count in counts.values() if result == "unknowns")
    print(f"crossing_faults = {len(faults)}")
    print(f"bench_failures = {failures}")
    print(f"failures = {failures + len(faults)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
