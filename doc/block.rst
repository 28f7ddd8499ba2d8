Proving block
=============

The ep12 library is proved in an 8-bit parity-and-compare block,
``block/parity_compare.v``, that OpenROAD-flow-scripts places and routes on an
ep12 platform. The operands are registered on the way in and the results on the
way out, so every output follows its operands by two rising edges of ``clk``.
The sixteen operand registers also form one scan chain, so that the block uses
both flip-flops of the library.
``make block`` writes the platform, maps the RTL, runs the flow in
``build/block/flow/`` and then checks the function and the timing of the
result, and the ``routed`` check of ``signoff run`` takes the final odb and GDS.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - clock, rising edge
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - scan_en
     - input
     - 1
     - shift the scan chain while high
   * - scan_in
     - input
     - 1
     - scan chain input
   * - a
     - input
     - 8
     - operand
   * - b
     - input
     - 8
     - operand
   * - parity
     - output
     - 1
     - XOR of all bits of a
   * - equal
     - output
     - 1
     - a == b
   * - greater
     - output
     - 1
     - a > b, unsigned
   * - scan_out
     - output
     - 1
     - scan chain output, the Q of b_q[7]
   * - version
     - output
     - 2
     - constant 2'b01, tied off to ep12_tie

The operand registers are ep12_sdfbbp_1 and the three result registers are
ep12_dfbbp_1. While rst_n is low the block reads as if both operands were 0,
and the reset pin that a register does not use is tied high by ep12_tie.

.. list-table:: Registers
   :header-rows: 1

   * - Register
     - Width
     - Cell
     - Next state
     - Reset value
     - Reset pin
   * - a_q
     - 8
     - ep12_sdfbbp_1
     - a, or the chain while scan_en is high
     - 0
     - RESET_B
   * - b_q
     - 8
     - ep12_sdfbbp_1
     - b, or the chain while scan_en is high
     - 0
     - RESET_B
   * - parity
     - 1
     - ep12_dfbbp_1
     - XOR of all bits of a_q
     - 0
     - RESET_B
   * - equal
     - 1
     - ep12_dfbbp_1
     - a_q == b_q
     - 1
     - SET_B
   * - greater
     - 1
     - ep12_dfbbp_1
     - a_q > b_q
     - 0
     - RESET_B

Scan chain
----------

While scan_en is high, every rising edge of ``clk`` moves the operand registers
one place along the chain, and the result registers go on computing from
whatever the operand registers hold. The chain is 16 registers long and runs
from scan_in through a_q[0] to a_q[7], then b_q[0] to b_q[7], whose Q is
scan_out. A bit given at scan_in therefore appears at scan_out after the 16th
rising edge.

The chain is written into the RTL. Each operand bit is an instance of the small
module ``scan_register``, a register with a scan multiplexer and a clear, and the
generate loop of ``parity_compare`` connects each instance's scan data to the
previous bit. Because the order is fixed in the source, the RTL simulates with
the same chain as the netlist, and no tool chooses the order.

Constraints
-----------

``flow/constraint.sdc`` times the block against one clock. The input and output
delays are a fifth of the period, and rst_n is timed like the operands, so
OpenSTA checks its recovery and removal at every register.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - Clock period on clk
     - 5 ns
   * - Input delay of every input but clk
     - 1 ns
   * - Output delay
     - 1 ns
   * - Drive of every input
     - ep12_buf_2
   * - Load of every output
     - 5 fF

Platform
--------

``python -m epstick.platform`` writes the platform into ``build/platform/ep12/``
from ``flow/platform/`` (config.mk, the power grid and the tap script), from
``epstick/template.py`` (tracks, followpin width and pitch) and from the kit's
sky130hd platform (its technology LEF as it is, setRC.tcl, fastroute.tcl, the
RC rules, and the KLayout technology and layer properties, renamed ep12.lyt and
ep12.lyp with ep12.lyt pointing at the platform folder). Nothing of the kit is
committed. The cells come from ``build/`` (tt Liberty and GDS, and the merged
LEF, which opens with the ``unitep12`` site of ``build/lef/ep12_site.lef``).

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Site
     - ``unitep12``, 0.46 by 4.08 um
   * - Taps
     - ep12_tap by ``tapcell -distance 14``
   * - Power grid
     - met1 followpins 0.48 um wide at 8.16 um pitch, met4 and met5 straps
   * - Ties
     - ep12_tie HI and LO
   * - Buffer
     - ep12_buf_2 on the ports and as the only clock-tree buffer (CTS_BUF_LIST)
   * - Fillers
     - ep12_decap_8, ep12_decap_4 and ep12_fill_1, with one fixed ep12_fill_4
   * - Antenna
     - ep12_diode_2 on every input port but clk, and repair_antennas

Mapping
-------

``block/synth.ys`` maps the RTL in four steps. Before the design is flattened,
the techmap ``block/scanflops.v`` puts every ``scan_register`` instance on
ep12_sdfbbp_1 (d on D, the chain on SCD, scan_en on SCE, the clear on
RESET_B). After ``synth``, ``dfflegalize`` turns each remaining register into a
flip-flop with an active-low asynchronous reset to 0 or to 1, and the techmap
``block/flipflops.v`` puts each on ep12_dfbbp_1, with the reset on RESET_B or
SET_B and the other pin tied high. The script declares the ports of both
flip-flops itself, so the mapping does not depend on their Liberty.
``abc -liberty`` then maps the logic on the ep12 tt Liberty, and ``hilomap``
gives every constant to ep12_tie. The script fails if any cell is left unmapped
or if the block does not hold exactly 16 ep12_sdfbbp_1 and 3 ep12_dfbbp_1. The
mapped netlist reaches the flow as SYNTH_NETLIST_FILES. ABC chooses ep12_inv_1,
ep12_nand2_1, ep12_nor2_1 and ep12_a21oi_1, and the flow adds ep12_buf_2 on
the ports and in the clock tree.

The scan cells are mapped here because the flow has no scan step that would
leave the result registers alone. ORFS has no DFT step, and OpenROAD's
``scan_replace`` takes no arguments and replaces every flip-flop that has a
scan equivalent, so it would make all 19 registers ep12_sdfbbp_1. Mapping by
module rather than by register name keeps the choice in the RTL, so renaming a
register does not change the mapping.

Before ep12_nand2_1 and ep12_nor2_1 existed, ABC refused the Liberty, which had
only two logic cell classes, and the block was mapped with ``abc -g cmos2`` and
a techmap onto ep12_inv_1 and ep12_a21oi_1 (review finding 11). That techmap
is gone with the two cells.

Function
--------

LVS, DRC and the instance count show that the block is drawn as its netlist
says, but not that the netlist computes the tables above. A wrong structural
chain, swapped operands, a register reset the wrong way or a misconnected scan
link pass all three, so ``epstick.blockcheck`` simulates the final netlist of
the flow with the ep12 Verilog models in Icarus. It computes the expected
outputs in Python from the port table and from a shift-register model of the
chain, not from the RTL, and writes them as vectors. Inputs change at each
falling edge and outputs are compared just before it.

The testbench runs three phases:

#. Reset. rst_n is held low for three rising edges with a = 0x80, b = 0x01,
   scan_en high and scan_in high, and the reset values are checked after each.
   rst_n is then released at a falling edge, and the reset values are checked
   once more after the next rising edge, when the output registers have taken
   the values of the cleared operand registers.
#. Scan. From that edge on, scan_out is compared after every rising edge for
   127 cycles. With scan_en high, the 48-bit pattern 0x9e3779b97f4a is shifted
   in at scan_in, most significant bit first, followed by 15 zeros. It must
   appear at scan_out from the 16th edge on, after 15 zeros from the cleared
   chain. Then four order words (0xaaaa, 0xcccc, 0xf0f0 and 0xff00, b in the
   upper byte) are each captured from a and b in one cycle with scan_en low and
   shifted out in the next 15, so scan_out reads b_q[7] first and a_q[0] last.
   Bit i of word k is bit k of i, so two registers that trade places on the
   chain differ in one of the words. Meanwhile a and b carry a count while
   shifting and scan_in is high while capturing, so neither input leaks into
   the other mode.
#. Function. With scan_en low and scan_in high, the 65,536 pairs of a and b
   are given in order, one a cycle, and the outputs of each pair are compared
   two rising edges later.

Any difference, and any x or z on a compared output, fails ``make block`` and
``make check``. The check also fails unless the simulation reports exactly 4
reset, 127 scan and 65,536 pair comparisons, or if Icarus runs longer than
600 s.

The tests keep a wrong block for each kind of fault that passes the layout
checks, in ``tests/cases/block/``, and each must fail.

.. list-table::
   :header-rows: 1

   * - Case
     - Fault
     - Caught by
   * - parity_compare_swapped
     - operands of greater swapped
     - the pairs
   * - parity_compare_operands
     - a and b swapped on the way in
     - the pairs
   * - parity_compare_unregistered
     - outputs taken before their registers, one cycle early
     - the first edge after reset, and the pairs
   * - parity_compare_equal_cleared
     - equal register cleared instead of set
     - the reset values
   * - parity_compare_version
     - version of 00
     - every check
   * - parity_compare_floating
     - parity undriven
     - every check
   * - parity_compare_scan_order
     - a_q[2] and a_q[3] trade places on the chain
     - the order words
   * - parity_compare_scan_broken
     - SCD of b_q[0] tied low
     - the pattern and the order words
   * - parity_compare_scan_short
     - scan_out taken from b_q[6], a chain of 15
     - the pattern and the order words
   * - parity_compare_scan_long
     - scan_out through one more register, a chain of 17
     - the pattern and the order words
   * - parity_compare_no_scan
     - no scan ports
     - Icarus, which refuses to compile it

A planted fault, ``tests/faults/equal_register_cleared.patch``, swaps SET_B
and RESET_B in the techmap of a copy of ``block/``. A test maps that copy and
the function check must fail on the reset values. Another test maps a copy
without the scan techmap, and the synthesis script must stop on its count of
ep12_sdfbbp_1.

Timing
------

Sign-off's ``routed`` check does not judge timing, so ``epstick.timing`` runs
OpenSTA (inside OpenROAD) on the routed block. It reads ``6_final.odb`` and
``6_final.spef`` from the flow's results and ``flow/constraint.sdc``, with
propagated clocks, once with the ep12 Liberty at tt_025C_1v80 and once at
ss_100C_1v60. It prints the worst setup and hold slack of each corner and
fails on any of these:

* a negative setup or hold slack (recovery and removal are counted with them)
* any warning of ``check_setup``, such as an unconstrained endpoint, an
  unclocked register or a port without a delay
* any warning or error while the database, the Liberty, the SDC or the SPEF
  is read
* a report it cannot read, or an OpenROAD run that stops

The reports are kept in ``build/block/timing/``. You can judge saved reports
again without the flow:

.. code-block:: sh

   .venv/bin/python -m epstick.timing --reports build/block/timing/*.log

The SPEF comes from one extraction with the kit's RC rules, so both corners
use the same parasitics.

Results
-------

These figures come from the steps of ``make block`` run in issue 27 on the
layouts and Liberty committed with both flip-flops redrawn, with the flow on
eight cores. Detailed routing left no DRC error and the antenna check no
violation. The final design area is 2200 um\ :sup:`2` (45% of the core).

.. list-table:: Instances of the routed block
   :header-rows: 1

   * - Cell
     - Instances
   * - ep12_sdfbbp_1
     - 16
   * - ep12_dfbbp_1
     - 3
   * - ep12_nand2_1
     - 38
   * - ep12_buf_2
     - 27
   * - ep12_nor2_1
     - 23
   * - ep12_inv_1
     - 23
   * - ep12_tie
     - 21
   * - ep12_diode_2
     - 19
   * - ep12_a21oi_1
     - 9
   * - ep12_tap
     - 47
   * - ep12_decap_8
     - 124
   * - ep12_decap_4
     - 49
   * - ep12_fill_4
     - 1
   * - ep12_fill_1
     - 220

.. list-table:: Worst slack at a 5 ns clock
   :header-rows: 1

   * - Corner
     - Setup (ps)
     - Hold (ps)
   * - tt_025C_1v80
     - 3047.3
     - 519.1
   * - ss_100C_1v60
     - 2233.9
     - 525.7

The worst setup path at tt runs from the scan_en port to an operand register,
and at ss from an operand register to another register. The recovery check
from rst_n, the worst path before the flip-flops were redrawn, has 3489 ps at
tt and 3223 ps at ss. The function check compared 4 reset values, 127 scan
outputs and all 65,536 operand pairs with no mismatch.

Every library cell
------------------

The block must hold at least one instance of every row cell. The filler
placer fills each gap greedily by width, so of two masters of one width only
the first in FILL_CELLS is ever placed, and ORFS removes logic that reaches no
port. So the flow places a fixed instance of each physical-only cell that the
filler list leaves out (FIXED_PHYSICAL_CELLS, now ep12_fill_4, which loses to
ep12_decap_4), and a logic cell that ABC does not choose would go into a short
structural chain that drives ``version``. ABC chooses every logic cell now, so
no chain is built. ``epstick.blockcheck`` reads the final DEF and fails unless
every cell of the library has an instance. It also counts the instances of
every flip-flop master (a cell whose source declares a FLIPFLOP) and fails
unless each matches the RTL, 16 ep12_sdfbbp_1 and 3 ep12_dfbbp_1, and any
other flip-flop master has none.

Antenna diodes
--------------

``flow/platform/block_cells.tcl`` puts an ep12_diode_2 on every input port but
the clock after the floorplan, the scan ports included, and ``repair_antennas`` adds more wherever global
routing finds a violation. A diode on clk is left out because CTS takes it for a
clock sink and moves it behind a clock buffer, away from the port.

