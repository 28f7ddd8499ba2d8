# epstick

epstick is a cell synthesiser for SKY130. You write a cell as an Hdl21 module, and epstick folds its devices, finds one gate order for the pull-up and pull-down chains, writes a stick diagram, draws the layout with gdstk, routes it on li1 (and on met1 where li1 alone cannot wire a larger cell), and writes GDS, a Magic view, LEF, Verilog and Liberty. Its first library is ep12: 12-track cells on rows of 4.08 um, on the site `unitep12`, with `sky130_fd_pr__pfet_01v8_hvt` pull-ups and `sky130_fd_pr__nfet_01v8` pull-downs.

Every figure of the row lives in `epstick/template.py`, each with the kit rule that sets it. Change a rule or the row height there and rebuild, and every cell, view and platform file follows.

## Building

After a fresh clone, you need two commands:

    make           # every cell and view, under build/
    make check     # a rebuild from source, the tests on it, the block and the whole sign-off

When `.venv` is missing, `make` first makes it with python3.11 from `requirements.txt`, and it makes it again when `requirements.txt` changes. hdl21 7.0.0 and sky130-hdl21 7.0.0 need Python 3.11 and pin their own pydantic, so they are kept in this venv and are not installed into the system's Python. `make check` is the project's test command. CI runs it through `.ci/run`, which makes a fresh venv with `make venv` before it starts.

Each cell is a make target of its own, named after the cell, and its views are rebuilt when its source or any module of `epstick/` changes. `make -k` builds the cells that can be built and lists the others, and `make -j` builds several cells at a time. `make check` rebuilds the cells on `JOBS` cores (nproc by default) unless you run it with `-j`.

| Target | Result |
|---|---|
| `make ep12_inv_1` | schematic, sticks, GDS, .mag and LEF of one cell |
| `make layout` | the same for the selected cells, with the site LEF and the row's track files, and never runs `signoff extract` |
| `make cells` | `make layout` and the breaks report |
| `make platform` | `build/lef/ep12_site.lef` and `build/platform/ep12/`, written once for all cells |
| `make lib`, `make verilog`, `make datasheets` | Liberty at tt and ss, Verilog models, datasheets |
| `make compare-lib` | every entry of the built Liberty at tt and ss against the committed one, within 1% or 1 ps (0.03 fJ for energies) |
| `make second` | six ep12_a21oi_1 figures and one ep12_dfbbp_1 setup from hand-written decks at a fine step, against the built tt Liberty |
| `make views` | the built schematics, sticks, LEF, Liberty, Verilog, datasheets and breaks report copied into the committed folders |
| `make cases` | the larger cases of `tests/cases/larger/` built into `build/cases/`, with `signoff` drc, lvs and lef on them |
| `make bench-order` | for every logic cell and larger case, the order search's states, proof and breaks, the routing attempts and those a bound skipped, the width in sites beside the kit's cell, and the build time |
| `make bench-bounds` | every routing attempt of the first eight orders of each logic cell and larger case, routed with the two routing bounds only watched; fails where a bound refused a layout that routes |
| `make bench-dfbbp` | ep12_dfbbp_1's schematic through capture, hold, set, reset, both low and both release orders at tt and ss, into `reports/ep12_dfbbp_1_bench.md` |
| `make bench-sdfbbp` | the same for ep12_sdfbbp_1, with captures from D and SCD and holds while SCE and SCD move, into `reports/ep12_sdfbbp_1_bench.md` |

A change to a cell is committed together with its views, which `make views` copies. To work on a few cells, name them in `CELLS`:

    make CELLS="ep12_inv_1 ep12_nand2_1" datasheets

The build, the breaks check, the characteriser, the Verilog writer and the datasheets then take the named cells alone, so the Liberty and the breaks report hold only those. A name with no source in `cells/` stops make before it runs anything. `make views`, `make block`, `make signoff` and `make check` need the whole library and refuse a `CELLS` list.

A cell that fails stops with one line that names the cell and the stage, for example:

    epstick: ep12_narrow: fold: ep12_narrow.pull_down: 0.3 um is below the smallest n finger of 0.42 um

The stages are source, netlist, devices, fold, order, sticks, layout, route, lef, write and magic view. A crash prints its traceback above that line. `make check` fails on any cell that fails.

## Tools

The build calls Magic with the kit's tech file, ngspice for the characterisation and the benches, Yosys, OpenROAD-flow-scripts and Icarus Verilog for the block, and `signoff` for the sign-off. They must be on PATH, with the kit under `PDK_ROOT` and OpenROAD-flow-scripts under `FLOW_HOME`; `.ci/run` stops at once when one is missing. `signoff run signoff/ep12.toml` is the library's sign-off, and only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the list in `signoff/pending`, which holds every cell, figure and fault of the release that is not met yet.

`signoff/ep12.limits.toml` is locked. Its copy in this repository must equal the locked one, and `signoff run` compares the two.

## Library

| Cell | Function |
|---|---|
| ep12_tap | ntap to VDD, ptap to VSS (ports VDD, VSS) |
| ep12_fill_1 | rails, wells and implants |
| ep12_tie | HI = 1, LO = 0 |
| ep12_inv_1 | Y = !A |
| ep12_a21oi_1 | Y = !((A1 & A2) \| B1) |
| ep12_nand2_1 | Y = !(A & B) |
| ep12_nor2_1 | Y = !(A \| B) |
| ep12_buf_2 | X = A, two stages, output folded |
| ep12_decap_4, ep12_decap_8 | decoupling capacitors, four and eight sites |
| ep12_fill_4 | rails, wells and implants, four sites |
| ep12_diode_2 | antenna diode on DIODE |
| ep12_dfbbp_1 | rising-edge D flip-flop with SET_B and RESET_B (active low), outputs Q and Q_N |
| ep12_sdfbbp_1 | ep12_dfbbp_1 with a scan multiplexer in front of D: SCE high captures SCD |

The proving block, an 8-bit parity-and-compare circuit in `block/`, is placed and routed by OpenROAD-flow-scripts on the ep12 platform with `make block`, and checked in its instances and in its function over every input pair (`doc/block.rst`).

## Folders

| Folder | Contents |
|---|---|
| `epstick/` | the package: template, platform files, devices, fold, order, sticks, layout, route, Magic view, LEF, Verilog, schematic writer, pin check, tie bench |
| `cells/` | Hdl21 sources and the schematics written from them |
| `sticks/`, `lef/`, `verilog/` | committed views |
| `benches/` | ngspice decks of the project's own benches and the stated benches of the cells with no logic |
| `lib/` | Liberty at tt_025C_1v80 and ss_100C_1v60 |
| `flow/` | the ep12 platform sources and the block's flow configuration |
| `block/` | the block's RTL and synthesis script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `reports/` | the generated breaks report |
| `tests/` | pytest tests; `tests/cases/` holds the inputs they use, `tests/faults/` the planted bugs |
| `doc/` | user guide and design review |
