# The routed block: every library cell used, and the function over all inputs

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "block" / "flow" / "results" / "ep12" / "parity_compare" / "base"
WIDTH = 8


class BlockError(Exception):
    pass


def library_cells(config=ROOT / "signoff" / "ep12.toml"):
    text = Path(config).read_text()
    match = re.search(r"^cells\s*=\s*\[(.*?)\]", text, re.M | re.S)
    if not match:
        raise BlockError(f"{config}: no cells list")
    return re.findall(r'"([^"]+)"', match.group(1))


def def_masters(def_path):
    # Instance count of each master in the COMPONENTS section of a DEF
    path = Path(def_path)
    if not path.is_file():
        raise BlockError(f"{path}: no final DEF; run the flow first")
    text = path.read_text()
    section = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise BlockError(f"{path}: no COMPONENTS section")
    masters = {}
    entries = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), re.M)
    if len(entries) != int(section.group(1)):
        raise BlockError(f"{path}: COMPONENTS says {section.group(1)} but holds {len(entries)}")
    for _, master in entries:
        masters[master] = masters.get(master, 0) + 1
    return masters


def missing_cells(masters, cells):
    return [cell for cell in cells if masters.get(cell, 0) == 0]


# Function

REGISTERS = {"ep12_sdfbbp_1": 16, "ep12_dfbbp_1": 3}
RESET = (0, 1, 0, 0b01)
RESET_CYCLES = 3


def flipflop_cells(cells_dir=ROOT / "cells"):
    # Cells whose source declares a FLIPFLOP
    return sorted(path.stem for path in Path(cells_dir).glob("ep12_*.py")
                  if re.search(r"^FLIPFLOP\s*=", path.read_text(), re.M))


def register_counts(masters, flipflops, wanted=REGISTERS):
    # Instances of every flip-flop master, and of any master the RTL needs
    return {cell: masters.get(cell, 0) for cell in sorted(set(flipflops) | set(wanted))}


def register_faults(counts, wanted=REGISTERS):
    return [f"{count} {cell} where the RTL has {wanted.get(cell, 0)}"
            for cell, count in counts.items() if count != wanted.get(cell, 0)]


def expected(a, b):
    # The block's outputs from its port table, computed here and not from the RTL
    parity = bin(a).count("1") % 2
    return parity, int(a == b), int(a > b), 0b01


def pack(a, b, outputs):
    parity, equal, greater, version = outputs
    return (a << 13) | (b << 5) | (parity << 4) | (equal << 3) | (greater << 2) | version


def vectors(path):
    lines = [f"{pack(a, b, expected(a, b)):06x}"
             for a in range(1 << WIDTH) for b in range(1 << WIDTH)]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines)


# Scan chain

CHAIN = [f"a_q[{bit}]" for bit in range(WIDTH)] + [f"b_q[{bit}]" for bit in range(WIDTH)]
PATTERN = 0x9E37_79B9_7F4A
PATTERN_BITS = 48

# Bit i of word k is bit k of i, so any two chain positions that trade
# places differ in at least one word
ORDER_WORDS = (0xAAAA, 0xCCCC, 0xF0F0, 0xFF00)


def pattern_bits(pattern=PATTERN, count=PATTERN_BITS):
    # Most significant bit first, the order in which it enters at scan_in
    return [(pattern >> (count - 1 - index)) & 1 for index in range(count)]


def scan_cycles():
    # Each cycle's scan_en, scan_in, a and b, and scan_out after its rising edge,
    # from a shift register model of the chain in the order of CHAIN
    length = len(CHAIN)
    mask = (1 << length) - 1
    state = 0
    cycles = []

    def clock(scan_en, scan_in, a, b):
        nonlocal state
        state = ((state << 1) | scan_in) & mask if scan_en else ((b << WIDTH) | a) & mask
        cycles.append((scan_en, scan_in, a, b, state >> (length - 1)))

    # Shift the pattern through, junk on a and b
    for bit in pattern_bits() + [0] * (length - 1):
        count = len(cycles)
        clock(1, bit, count & 0xFF, ~count & 0xFF)

    # Capture each order word, junk on scan_in, and shift it out
    for word in ORDER_WORDS:
        clock(0, 1, word & 0xFF, word >> WIDTH)
        for _ in range(length - 1):
            count = len(cycles)
            clock(1, 0, ~count & 0xFF, count & 0xFF)
    return cycles


def pack_scan(cycle):
    scan_en, scan_in, a, b, scan_out = cycle
    return (scan_en << 18) | (scan_in << 17) | (a << 9) | (b << 1) | scan_out


def scan_vectors(path):
    lines = [f"{pack_scan(cycle):05x}" for cycle in scan_cycles()]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines)


TESTBENCH = """// parity_compare against vectors computed apart from the RTL
`timescale 1ns / 1ps
module parity_compare_tb;
  reg [20:0] table_ [0:{last}];
  reg [18:0] scan_ [0:{scan_last}];
  reg clk, rst_n, scan_en, scan_in;
  reg [7:0] a, b;
  wire parity, equal, greater, scan_out;
  wire [1:0] version;
  wire [4:0] outputs = {{parity, equal, greater, version}};
  integer cycle, checked, mismatches, reset_checked, reset_mismatches;
  integer scan_checked, scan_mismatches;

  parity_compare dut (.clk(clk), .rst_n(rst_n), .scan_en(scan_en), .scan_in(scan_in), .a(a),
                      .b(b), .parity(parity), .equal(equal), .greater(greater),
                      .scan_out(scan_out), .version(version));

  always #10 clk = ~clk;

  initial begin
    $readmemh("{vectors}", table_);
    $readmemh("{scan_vectors}", scan_);
    checked = 0;
    mismatches = 0;
    reset_checked = 0;
    reset_mismatches = 0;
    scan_checked = 0;
    scan_mismatches = 0;

    // Hold reset over a few edges with nonzero operands, shifting ones
    clk = 0;
    rst_n = 0;
    scan_en = 1;
    scan_in = 1;
    {{a, b}} = 16'h{junk:04x};
    for (cycle = 0; cycle < {reset_cycles}; cycle = cycle + 1) begin
      @(negedge clk);
      if (outputs !== 5'b{reset:05b}) begin
        $display("reset mismatch: cycle %0d got %b want {reset:05b}", cycle, outputs);
        reset_mismatches = reset_mismatches + 1;
      end
      reset_checked = reset_checked + 1;
    end

    // Release reset into scan mode and check scan_out after every edge
    rst_n = 1;
    {{scan_en, scan_in, a, b}} = scan_[0][18:1];
    for (cycle = 0; cycle <= {scan_last}; cycle = cycle + 1) begin
      @(negedge clk);
      if (cycle == 0) begin
        if (outputs !== 5'b{reset:05b}) begin
          $display("reset mismatch: first edge got %b want {reset:05b}", outputs);
          reset_mismatches = reset_mismatches + 1;
        end
        reset_checked = reset_checked + 1;
      end
      if (scan_out !== scan_[cycle][0]) begin
        if (scan_mismatches < 10)
          $display("scan mismatch: cycle %0d scan_en=%b scan_in=%b got %b want %b", cycle,
                   scan_[cycle][18], scan_[cycle][17], scan_out, scan_[cycle][0]);
        scan_mismatches = scan_mismatches + 1;
      end
      scan_checked = scan_checked + 1;
      if (cycle < {scan_last})
        {{scan_en, scan_in, a, b}} = scan_[cycle + 1][18:1];
    end

    // Leave scan mode, scan_in held high, and give one pair a cycle
    scan_en = 0;
    scan_in = 1;
    {{a, b}} = table_[0][20:5];
    @(negedge clk);
    {{a, b}} = table_[1][20:5];

    // Each pair's outputs two edges after it is given
    for (cycle = 0; cycle <= {last}; cycle = cycle + 1) begin
      @(negedge clk);
      if (outputs !== table_[cycle][4:0]) begin
        if (mismatches < 10)
          $display("mismatch: a=%h b=%h got %b want %b", table_[cycle][20:13],
                   table_[cycle][12:5], outputs, table_[cycle][4:0]);
        mismatches = mismatches + 1;
      end
      checked = checked + 1;
      if (cycle + 2 <= {last})
        {{a, b}} = table_[cycle + 2][20:5];
    end

    $display("reset checked = %0d", reset_checked);
    $display("reset mismatches = %0d", reset_mismatches);
    $display("scan checked = %0d", scan_checked);
    $display("scan mismatches = %0d", scan_mismatches);
    $display("checked = %0d", checked);
    $display("mismatches = %0d", mismatches);
    $finish;
  end
endmodule
"""

JUNK = (0x80, 0x01)
COUNTS = ("reset checked", "reset mismatches", "scan checked", "scan mismatches", "checked",
          "mismatches")


def testbench(count, vectors_path, scan_count, scan_path):
    a, b = JUNK
    return TESTBENCH.format(last=count - 1, vectors=vectors_path, scan_last=scan_count - 1,
                            scan_vectors=scan_path, junk=(a << 8) | b,
                            reset_cycles=RESET_CYCLES, reset=pack(0, 0, RESET) & 0x1F)


SIMULATION_TIMEOUT = 600


def run_tool(command, timeout=SIMULATION_TIMEOUT):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{command[0]} ran past {timeout} s") from None


def simulate(netlist, models, work_dir):
    # Icarus on the final netlist and the ep12 models; x or z counts as a mismatch
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BlockError("iverilog and vvp must be on PATH")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BlockError(f"{netlist}: no final netlist; run the flow first")
    work = Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    count = vectors(work / "vectors.hex")
    scan_count = scan_vectors(work / "scan.hex")
    (work / "tb.v").write_text(testbench(count, work / "vectors.hex", scan_count,
                                         work / "scan.hex"))
    found = sorted(Path(models).glob("ep12_*.v"))
    if not found:
        raise BlockError(f"{models}: no ep12 Verilog models")
    compile_ = run_tool(["iverilog", "-g2005", "-o", str(work / "sim.vvp"), str(work / "tb.v"),
                         str(netlist)] + [str(model) for model in found])
    if compile_.returncode != 0:
        raise BlockError(f"iverilog failed:\n{compile_.stdout}{compile_.stderr}")
    run = run_tool(["vvp", "-n", str(work / "sim.vvp")])
    output = run.stdout + run.stderr
    (work / "sim.log").write_text(output)
    return read_counts(output, run.returncode, count, scan_count), output


def read_counts(output, returncode, count, scan_count):
    # Mismatches of a finished simulation that checked every vector
    results = {}
    for name in COUNTS:
        match = re.search(rf"^{name} = (\d+)$", output, re.M)
        if match:
            results[name] = int(match.group(1))
    if returncode != 0 or len(results) != len(COUNTS):
        raise BlockError(f"the simulation printed no result:\n{output[-2000:]}")
    if results["checked"] != count:
        raise BlockError(f"the simulation checked {results['checked']} of {count} vectors")
    if results["reset checked"] != RESET_CYCLES + 1:
        raise BlockError(f"the simulation checked reset {results['reset checked']} times, "
                         f"not {RESET_CYCLES + 1}")
    if results["scan checked"] != scan_count:
        raise BlockError(f"the simulation checked {results['scan checked']} of {scan_count} "
                         f"scan cycles")
    return results["reset mismatches"] + results["scan mismatches"] + results["mismatches"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epstick.blockcheck")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--models", default=str(ROOT / "build" / "verilog"))
    parser.add_argument("--work", default=str(ROOT / "build" / "block" / "check"))
    args = parser.parse_args(argv)
    results = Path(args.results)
    failed = False
    try:
        masters = def_masters(results / "6_final.def")
        print("instances by master:")
        for master, count in sorted(masters.items()):
            print(f"  {master} = {count}")
        missing = missing_cells(masters, library_cells())
        if missing:
            print(f"fail: no instance of {', '.join(missing)}")
            failed = True
        flipflops = flipflop_cells()
        if not flipflops:
            raise BlockError("no cell source declares a FLIPFLOP")
        counts = register_counts(masters, flipflops)
        print("registers by master: "
              + ", ".join(f"{cell} = {count}" for cell, count in counts.items()))
        for fault in register_faults(counts):
            print(f"fail: {fault}")
            failed = True
        print(f"scan chain of {len(CHAIN)}: scan_in, {', '.join(CHAIN)}, scan_out")
        print(f"scan pattern {PATTERN:#0{PATTERN_BITS // 4 + 2}x} of {PATTERN_BITS} bits, "
              f"then order words {', '.join(f'{word:#06x}' for word in ORDER_WORDS)}")
        mismatches, output = simulate(results / "6_final.v", args.models, args.work)
        print(output.strip())
        if mismatches:
            failed = True
    except BlockError as error:
        print(f"blockcheck: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
