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

def expected(a, b):
    # The block's outputs from its port table, computed here and not from the RTL
    parity = bin(a).count("1") % 2
    return parity, int(a == b), int(a > b), 0b01


def vectors(path):
    lines = []
    for a in range(1 << WIDTH):
        for b in range(1 << WIDTH):
            parity, equal, greater, version = expected(a, b)
            word = (a << 13) | (b << 5) | (parity << 4) | (equal << 3) | (greater << 2) | version
            lines.append(f"{word:06x}")
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines)


TESTBENCH = """// parity_compare against vectors computed apart from the RTL
`timescale 1ns / 1ps
module parity_compare_tb;
  reg [20:0] table_ [0:{last}];
  reg [7:0] a, b;
  wire parity, equal, greater;
  wire [1:0] version;
  integer index, mismatches;

  parity_compare dut (.a(a), .b(b), .parity(parity), .equal(equal), .greater(greater),
                      .version(version));

  initial begin
    $readmemh("{vectors}", table_);
    mismatches = 0;
    for (index = 0; index <= {last}; index = index + 1) begin
      {{a, b}} = table_[index][20:5];
      #20;
      if ({{parity, equal, greater, version}} !== table_[index][4:0]) begin
        if (mismatches < 10)
          $display("mismatch: a=%h b=%h got %b want %b", a, b,
                   {{parity, equal, greater, version}}, table_[index][4:0]);
        mismatches = mismatches + 1;
      end
    end
    $display("checked = %0d", index);
    $display("mismatches = %0d", mismatches);
    $finish;
  end
endmodule
"""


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
    (work / "tb.v").write_text(TESTBENCH.format(last=count - 1, vectors=work / "vectors.hex"))
    found = sorted(Path(models).glob("ep12_*.v"))
    if not found:
        raise BlockError(f"{models}: no ep12 Verilog models")
    compile_ = subprocess.run(["iverilog", "-g2005", "-o", str(work / "sim.vvp"), str(work / "tb.v"),
                               str(netlist)] + [str(model) for model in found],
                              capture_output=True, text=True)
    if compile_.returncode != 0:
        raise BlockError(f"iverilog failed:\n{compile_.stdout}{compile_.stderr}")
    run = subprocess.run(["vvp", "-n", str(work / "sim.vvp")], capture_output=True, text=True)
    output = run.stdout + run.stderr
    (work / "sim.log").write_text(output)
    checked = re.search(r"^checked = (\d+)$", output, re.M)
    mismatches = re.search(r"^mismatches = (\d+)$", output, re.M)
    if run.returncode != 0 or not checked or not mismatches:
        raise BlockError(f"the simulation printed no result:\n{output[-2000:]}")
    if int(checked.group(1)) != count:
        raise BlockError(f"the simulation checked {checked.group(1)} of {count} vectors")
    return int(mismatches.group(1)), output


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
