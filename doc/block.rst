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
``epstick/template.py`` (site, tracks, followpin width and pitch) and from the
kit's sky130hd platform (its technology LEF with the ``unitep12`` site added,
setRC.tcl, fastroute.tcl, the RC rules and the KLayout technology). Nothing of
the kit is committed. The cells come from ``build/`` (merged LEF, tt Liberty and
GDS).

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
     - ep12_decap_4 and ep12_fill_1
   * - Antenna repair
     - skipped until ep12_diode_2 exists (``signoff/pending``)

Mapping
-------

``block/synth.ys`` maps the RTL with ``abc -g cmos2`` and the techmap
``block/ep12_map.v``, because ABC refuses a Liberty with only two logic cell
classes. $_NOT_ becomes ep12_inv_1, $_NAND_ an ep12_a21oi_1 with B1 held low,
and $_NOR_ an ep12_a21oi_1 with A1 and A2 joined. ``hilomap`` gives every
constant to ep12_tie, and the flow spreads the ties with repair_tie_fanout. The
mapped netlist reaches the flow as SYNTH_NETLIST_FILES.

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
placer fills each gap greedily by width and ORFS removes logic that reaches no
port, so the flow places a fixed instance of each physical-only cell that the
filler list leaves out, and a logic cell that ABC does not choose goes into a
short structural chain that drives ``version``. ``epstick.blockcheck`` reads
the final DEF and fails unless every cell of the library has an instance. With
the cells built so far neither is needed: the mapping uses ep12_inv_1,
ep12_a21oi_1 and ep12_tie, the flow inserts ep12_tap and ep12_buf_2, and the
filler placement uses both ep12_decap_4 and ep12_fill_1.
