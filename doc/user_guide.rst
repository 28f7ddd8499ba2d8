epstick user guide
==================

epstick draws the cells of the ep12 library from Hdl21 sources. A cell is a
Python file ``cells/ep12_NAME.py`` that defines an Hdl21 module of the same
name and says how it is drawn. Every stage writes under ``build/``, and ``make
views`` copies the views that are committed.

Row template
------------

Every figure of the row is held once, in ``epstick/template.py``, with the kit
rule that sets it. The stages and the platform files read it from there.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Set by
   * - Track pitch
     - 0.34 um, horizontal tracks at y = 0.17 + 0.34 k
     - li.1 and li.3; the met1 pitch of the sky130hd technology LEF
   * - Row height
     - 4.08 um (12 tracks)
     - twelve met1 pitches, so tracks line up in flipped rows
   * - Site
     - ``unitep12``, 0.46 by 4.08 um, CLASS CORE, SYMMETRY Y
     - the li1 x pitch of the sky130hd technology LEF
   * - Rails
     - met1 0.48 um wide on y = 0 (VSS) and 4.08 (VDD), over li1 with one
       mcon a column
     - the sky130hd followpin width; ct.2, ct.4 and met1.5
   * - nwell
     - lower edge at 2.405, 0.19 past the top and both sides
     - licon.9 from the poly contact on 2.21; nwell.1 on one site
   * - Implants
     - nsdm below and psdm above 2.405 in logic cells
     - licon.9
   * - n diffusion
     - 0.235 to 1.235
     - poly.8 and poly.2 at the row edge; licon.14 below the 1.53 contact
   * - p diffusion
     - 2.585 to 3.825
     - difftap.8; poly.8 and poly.2 at the row edge
   * - Poly contacts
     - on the tracks at 1.53 and 2.21 only
     - licon.9, licon.14 and poly.2
   * - Marker
     - areaid.standardc over the whole cell
     -

``Template.problems()`` checks the rules that tie these figures together, and
every build stops on a template that breaks one. To try another row, make a
changed copy with ``epstick.template.derive``.

Platform files
--------------

``epstick.platform`` writes the site LEF, ``make_tracks.tcl`` and
``template.tcl`` into ``build/platform/ep12/``. The li1 and met1 tracks come
from the template, and met2 to met5 are read from the kit's sky130hd platform
under ``FLOW_HOME`` at build time.

Cells with no device chain
--------------------------

ep12_tap and ep12_fill_1 are drawn by ``epstick.special`` from the row frame of
``epstick.frame`` (rails, nwell, implants and the marker).

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Drawn
   * - ep12_tap
     - VDD, VSS
     - one site; a ptap under psdm below the nwell and an ntap under nsdm in
       it, each with licons on the free tracks and li1 to its rail
   * - ep12_fill_1
     - VDD, VSS, VPB, VNB
     - one site of rails and nwell; VPB is labelled on the nwell and VNB on
       the substrate

The tap has no VPB or VNB because its taps join the nwell to VDD and the
substrate to VSS, as in the kit's tapvpwrvgnd_1.

Schematics
----------

``epstick.netlist`` writes the schematic of a cell from its Hdl21 module alone,
by the netlist rules of "Argon: Schematics" (sections Netlists, Subcircuits,
Reserved names, Parameters and Line wrapping). The layout never feeds it, so
LVS compares two descriptions made apart.

An Hdl21 module is read as follows.

.. list-table::
   :header-rows: 1

   * - Hdl21
     - SPICE
   * - ``h.Module``
     - a subcircuit named after the module; the ports in declaration order,
       then the elements in the order the instances were made
   * - module made by a generator (``mos(...)``)
     - the generator's name, without the parameter hash Hdl21 adds; variants
       whose text differs get the first free suffix (``mos``, ``mos_1``) in
       the order they are first placed, and identical ones share a subcircuit
   * - instance of a module
     - ``X`` and the instance name, the nets on the child's ports, then the
       child's subcircuit
   * - instance of an ``ExternalModule`` (a PDK device)
     - the element letter of its ``spicetype`` (``X`` for a subcircuit, ``M``,
       ``R``, ``C``, ``D``, ``Q``) and the instance name, the nets on its
       ports in ``port_list`` order, the model, then its parameters
   * - parameters of a device
     - every field of its parameter class in declaration order, as
       ``name=value``; a field holding ``None`` or an expression (``Literal``)
       is left out so that the model computes it
   * - an instance added with ``name="0"``
     - ``X0``, the form Argon gives a device that no binding names

Names are unique in a cell regardless of case, with ports named before other
signals, and a repeated name takes the first free suffix (``A`` after ``a``
becomes ``A_1``). No net is called ``gnd`` or ``0`` in any case, so a port
``gnd`` is written ``gnd_1``. Element names are unique among themselves in the
same way, and subcircuit names across the netlist.

An Int is written in decimal, and a Float in plain decimal unless the exponent
form is at least three characters shorter (``0.15``, ``1000``, ``0.0001``,
``1e-12``, ``1e6``). A header or element line longer than 80 columns is broken
between tokens with ``+ `` continuations, and a token that fits on no line
stands alone on its continuation. Comment lines are never broken.

The writer stops with an error on a module that Hdl21 cannot elaborate (an
instance wired to a signal the module does not declare, or a port left open),
on a bus, on a generic Hdl21 primitive that no PDK has compiled, and on
anything that is not an Hdl21 module. The cases in ``tests/cases/netlist/``
hold the reference's worked netlists and these limits, each with its expected
text.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Built
     - Committed
   * - Schematic
     - ``build/spice/``
     - ``cells/``
   * - GDS
     - ``build/gds/``
     - no
   * - Magic
     - ``build/mag/``, read from the GDS by Magic with mask hints on
     - no
   * - LEF
     - ``build/lef/``, with the site
     - ``lef/``
   * - Verilog
     - ``build/verilog/``
     - ``verilog/``

Magic keeps areaid.standardc of a cell with no transistor only as a mask hint,
so the Magic view is read with ``gds maskhints yes``. Without it the marker is
lost on the way back to GDS.

Sign-off
--------

``make check`` runs the tests, rebuilds every view and runs ``signoff run
signoff/ep12.toml``. Only a last line of SIGNOFF PASS is signed off. Whatever
is not met yet has a row in ``signoff/pending``, keyed ``ep12:CHECK:ITEM`` for
an item of a sign-off check and ``epstick:WHAT:ITEM`` for the project's own.
