Proving block
=============

The ep12 library is proved in an 8-bit parity-and-compare block,
``block/parity_compare.v``, that OpenROAD-flow-scripts places and routes on an
ep12 platform. ``make block`` writes the platform, maps the RTL, runs the flow
in ``build/block/flow/`` and then checks the result, and the ``routed`` check of
``signoff run`` takes the final odb and GDS.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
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
   * - version
     - output
     - 2
     - constant 2'b01, tied off to ep12_tie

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
     - ep12_buf_2, also for clock-tree buffering
   * - Fillers
     - ep12_decap_8, ep12_decap_4 and ep12_fill_1, with one fixed ep12_fill_4
   * - Antenna
     - ep12_diode_2 on every input port, and repair_antennas

Mapping
-------

``block/synth.ys`` maps the RTL with ``abc -liberty`` on the ep12 tt Liberty,
and ``hilomap`` gives every constant to ep12_tie. The mapped netlist reaches the
flow as SYNTH_NETLIST_FILES. ABC chooses ep12_inv_1, ep12_nand2_1, ep12_nor2_1
and ep12_a21oi_1, and the flow adds ep12_buf_2 on the ports.

Before ep12_nand2_1 and ep12_nor2_1 existed, ABC refused the Liberty, which had
only two logic cell classes, and the block was mapped with ``abc -g cmos2`` and
a techmap onto ep12_inv_1 and ep12_a21oi_1 (review finding 11). That techmap
is gone with the two cells.

Function
--------

LVS, DRC and the instance count show that the block is drawn as its netlist
says, but not that the netlist computes the table above. A wrong structural
chain, swapped operands of ``greater`` or a wrong techmap pass all three. So
``make check`` must simulate the final netlist with the ep12 Verilog models over
all 65,536 pairs of a and b and compare every output with values computed
apart from the RTL. ``epstick.blockcheck`` computes them in Python from the
port table, writes them as vectors, and runs the final netlist of the flow with
the ep12 Verilog models in Icarus. Any difference, and any x or z on an output,
fails ``make block`` and ``make check``. Its tests keep a wrong block for each
kind of fault that passes layout checks: swapped operands of ``greater``, a
version of 00, and an undriven output.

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
every cell of the library has an instance.

Antenna diodes
--------------

``flow/platform/block_cells.tcl`` puts an ep12_diode_2 on every input port after
the floorplan, and ``repair_antennas`` adds more wherever global routing finds a
violation (none in the current block).

Results
-------

A run of ``make block`` on an eight-core machine gave the block below; CI
prints the flow's time on every run.

.. list-table::
   :header-rows: 1

   * - Master
     - Instances
   * - ep12_nand2_1
     - 38
   * - ep12_nor2_1
     - 23
   * - ep12_inv_1
     - 22
   * - ep12_a21oi_1
     - 9
   * - ep12_buf_2
     - 19
   * - ep12_tie
     - 2
   * - ep12_tap
     - 11
   * - ep12_diode_2
     - 16
   * - ep12_decap_8
     - 22
   * - ep12_decap_4
     - 21
   * - ep12_fill_4
     - 1
   * - ep12_fill_1
     - 91
