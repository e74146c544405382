import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

TESTBENCH = "blocks/alduo_csa4_tb.v"
NETLIST = "blocks/alduo_csa4.v"

# Cells that the flow adds and that write_verilog may keep; they hold no logic
PHYSICAL = {"alduo__tap_1", "alduo__fill_1", "alduo__fill_2", "alduo__fill_4"}

OUTPUT_BITS = 20             # sum, sum_n, carry, carry_n (4 each), co, co_n, p, p_n
VECTORS = 1 << 14            # every a, b, c, ci and k
HANG_LIMIT = 600             # seconds; a vvp run that takes this long has hung, and fails

DONE = re.compile(r"^DONE vectors=(\d+) mismatches=(\d+)$")
MISMATCH = re.compile(r"^MISMATCH vector=\d+ inputs=[0-9a-fxz]+ outputs=[0-9a-fxz]+ expected=[0-9a-f]+$")
QUIET = re.compile(r"^(\S+:\d+: )?\$finish called at \d+ \(1ps\)$")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Outputs:
    sum: int
    carry: int
    co: int
    p: int


def _bit(word, index):
    return (word >> index) & 1


# REFERENCE
def reference(a, b, c, ci, k):
    """Each column of both levels as a Python sum of its bits."""
    first_sum, first_carry = [], []
    for i in range(4):
        total = _bit(a, i) + _bit(b, i) + k
        first_sum.append(total & 1)
        first_carry.append(total >> 1)

    sum_word = carry_word = 0
    for i in range(4):
        total = first_sum[i] + _bit(c, i) + (ci if i == 0 else first_carry[i - 1])
        sum_word |= (total & 1) << i
        carry_word |= (total >> 1) << i
    co = first_carry[3]
    out = Outputs(sum_word, carry_word, co, co ^ _bit(carry_word, 3))
    if sum_word + 2 * carry_word + 16 * co != a + b + c + ci + 15 * k:
        raise AssertionError(f"the reference does not add up for a={a} b={b} c={c} ci={ci} k={k}")
    return out


def pack_inputs(a, b, c, ci, k):
    return (a << 15) | (b << 11) | (c << 7) | ((~c & 15) << 3) | (ci << 2) | ((1 - ci) << 1) | k


def pack_outputs(out):
    return ((out.sum << 16) | ((~out.sum & 15) << 12) | (out.carry << 8) | ((~out.carry & 15) << 4)
            | (out.co << 3) | ((1 - out.co) << 2) | (out.p << 1) | (1 - out.p))


def vectors():
    for a in range(16):
        for b in range(16):
            for c in range(16):
                for ci in (0, 1):
                    for k in (0, 1):
                        yield pack_inputs(a, b, c, ci, k), pack_outputs(reference(a, b, c, ci, k))


def write_vectors(path):
    lines = [f"{(inputs << OUTPUT_BITS) | expected:010x}" for inputs, expected in vectors()]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines)


# SIMULATION LOG
def log_problems(text, count):
    """Every line must be understood, and the last word must count every vector and no mismatch."""
    problems, done = [], None
    for line in text.splitlines():
        line = line.strip()
        if not line or QUIET.match(line):
            continue
        match = DONE.match(line)
        if match:
            if done is not None:
                problems.append("the log holds more than one DONE line")
            done = (int(match.group(1)), int(match.group(2)))
        elif MISMATCH.match(line):
            problems.append(line)
        else:
            problems.append(f"unexpected line in the simulation log: {line}")
    if done is None:
        problems.append("the simulation log has no DONE line")
    else:
        checked, mismatches = done
        if checked != count:
            problems.append(f"{checked} vectors were checked, {count} were written")
        if mismatches:
            problems.append(f"{mismatches} of {checked} vectors mismatch")
    return problems


# NETLIST
def instances(text):
    """Instance name to cell, for every instance in the netlist."""
    found = {}
    for master, name in re.findall(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|\w+)\s*\(", text, re.MULTILINE):
        if master == "module":
            continue
        name = name.removeprefix("\\")
        if name in found:
            raise SimulationError(f"instance {name} appears twice")
        found[name] = master
    return found


def instance_problems(routed_text, reference_text):
    routed = {n: m for n, m in instances(routed_text).items() if m not in PHYSICAL}
    expected = instances(reference_text)
    problems = []
    for name in sorted(set(routed) - set(expected)):
        problems.append(f"the routed netlist adds {routed[name]} {name}")
    for name in sorted(set(expected) - set(routed)):
        problems.append(f"the routed netlist has lost {expected[name]} {name}")
    for name in sorted(set(routed) & set(expected)):
        if routed[name] != expected[name]:
            problems.append(f"{name} is {routed[name]} in the routed netlist, {expected[name]} in the source")
    if not expected:
        problems.append("the source netlist holds no instance")
    return problems


# RUN
def simulate(netlist, models, work, testbench=TESTBENCH):
    model_files = sorted(Path(models).glob("*.v"))
    if not model_files:
        raise SimulationError(f"no cell models in {models}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not installed")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    table = work / "vectors.hex"
    count = write_vectors(table)
    binary = work / "alduo_csa4_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(binary), f"-Ptb.VECTORS={count}",
                                  "-s", "tb", str(testbench), str(netlist), *map(str, model_files)],
                                 capture_output=True, text=True)
    (work / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or compile_run.stderr.strip():
        raise SimulationError(f"iverilog failed on {netlist}:\n{compile_run.stdout}{compile_run.stderr}")
    try:
        run = subprocess.run(["vvp", "-n", str(binary), f"+vectors={table}"], capture_output=True, text=True,
                             timeout=HANG_LIMIT)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"vvp ran longer than {HANG_LIMIT} s") from error
    (work / "simulation.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"vvp ended with exit code {run.returncode}")
    return count, log_problems(run.stdout + run.stderr, count)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alduo.block.csa4",
                                     description="simulate alduo_csa4 over every input vector against Python sums")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--models", default="build/cells", help="folder of the cells' timed Verilog models")
    parser.add_argument("--source", default=None, help="the structural netlist that a routed netlist must keep")
    parser.add_argument("--work", required=True)
    args = parser.parse_args(argv)
    try:
        problems = []
        if args.source:
            problems += instance_problems(Path(args.netlist).read_text(), Path(args.source).read_text())
        count, simulated = simulate(args.netlist, args.models, args.work)
        problems += simulated
    except (OSError, SimulationError) as error:
        print(f"alduo.block.csa4: {error}", file=sys.stderr)
        return 2
    for line in problems[:40]:
        print(f"alduo.block.csa4: {line}", file=sys.stderr)
    if problems:
        print(f"alduo.block.csa4: {args.netlist} FAILS, {len(problems)} problems", file=sys.stderr)
        return 1
    print(f"alduo.block.csa4: {args.netlist} matches the Python sums on all {count} vectors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
