Proving block
=============

The ep12 library is proved in an 8-bit parity-and-compare block that
OpenROAD-flow-scripts places and routes on an ep12 platform. The block is not
built yet. This page holds the rules it must keep when it is.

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

Function
--------

LVS, DRC and the instance count show that the block is drawn as its netlist
says, but not that the netlist computes the table above. A wrong structural
chain, swapped operands of ``greater`` or a wrong techmap pass all three. So
``make check`` must simulate the final netlist with the ep12 Verilog models over
all 65,536 pairs of a and b and compare every output with values computed
apart from the RTL (in the testbench, from the port table). Any difference, and
any x or z on an output, fails the run. Until this exists the item stands in
``signoff/pending`` as ``epstick:block:function``.

Every library cell
------------------

The block must hold at least one instance of every row cell. The filler
placer fills each gap greedily by width and ORFS removes logic that reaches no
port, so the flow places a fixed instance of each physical-only cell that the
filler list leaves out, and a logic cell that ABC does not choose goes into a
short structural chain that drives ``version``. A project test reads the final
netlist and fails unless every library cell has an instance.
