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
     - nsdm below and psdm above 2.405, and hvtp over the p half, in every
       row cell but the tap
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

``make platform`` writes the site LEF to ``build/lef/ep12_site.lef``, and
``make_tracks.tcl`` and ``template.tcl`` into ``build/platform/ep12/``. The li1
and met1 tracks come from the template, and met2 to met5 are read from the
kit's sky130hd platform under ``FLOW_HOME`` at build time. The site LEF is the
one source of ``unitep12``. Sign-off reads it beside the cell LEFs, the merged
LEF of the flow opens with its text, and the technology LEF stays the kit's
own. ``python -m epstick.platform`` adds the rest of the flow platform
and stops when the site LEF is missing or differs from the template.
``doc/block.rst`` describes the platform.

Cells with no device chain
--------------------------

The tap, fillers, decaps and the antenna diode are drawn by ``epstick.special``
from the row frame of ``epstick.frame`` (rails, nwell, implants and the marker).

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Drawn
   * - ep12_tap
     - VDD, VSS
     - one site; a ptap under psdm below the nwell and an ntap under nsdm in
       it, each with licons packed from its rail and li1 to that rail
   * - ep12_fill_1
     - VDD, VSS, VPB, VNB
     - one site of rails and nwell; VPB is labelled on the nwell and VNB on
       the substrate
   * - ep12_fill_4
     - VDD, VSS, VPB, VNB
     - four sites of rails, wells and implants
   * - ep12_decap_4, ep12_decap_8
     - VDD, VSS, VPB, VNB
     - four or eight sites; one nfet (W 1.00 um) with its gate on VDD and one
       pfet (W 1.24 um) with its gate on VSS, each as long as the cell allows
       (1.05 and 2.89 um). The reason is in ``doc/spec.rst``
   * - ep12_diode_2
     - DIODE, VDD, VSS, VPB, VNB
     - two sites; an n+ diffusion of 0.65 by 1.00 um in the substrate under
       areaid.diode, a sky130_fd_pr__diode_pw2nd_05v5 from VNB to DIODE; LEF
       CLASS CORE ANTENNACELL with the drawn junction as ANTENNADIFFAREA

The tap has no VPB or VNB because its taps join the nwell to VDD and the
substrate to VSS, as in the kit's tapvpwrvgnd_1.

Every row cell but the tap draws nsdm below and psdm above the nwell edge, and
hvtp over the p half, right to its sides. A filler without them leaves a notch
in the implant band, and in the flipped row the two neighbours' nsdm then meet
at a single corner (nsdm.1 and nsdm.2 in signoff's abutment check). The tap
draws its psdm only up to 0.38 um below the nwell edge and its nsdm from
0.38 um above it, so its implants keep nsdm.1 and psdm.1 from the
neighbours' opposite implant at the edge.

Transistor cells
----------------

A transistor cell's source sets ``LAYOUT = "logic"`` and gives the function of
each output in Liberty syntax (``FUNCTION = {"Y": "!A"}``). Its devices are
``sky130_fd_pr__pfet_01v8_hvt`` pull-ups with the body on VPB and
``sky130_fd_pr__nfet_01v8`` pull-downs with the body on VNB, all at
L = 0.15 um, given with their total width. The ports are declared as inputs,
outputs, VDD, VSS, VPB and VNB, and the build stops on any other order.

.. list-table:: Cells built so far
   :header-rows: 1

   * - Cell
     - Function
     - Devices (W in um)
     - Width
   * - ep12_inv_1
     - Y = !A
     - p 1.00, n 0.65
     - 3 sites
   * - ep12_tie
     - HI = 1, LO = 0
     - p 1.00 diode-connected on ``hold``, n 0.65 on LO with its gate on
       ``hold``, p 1.00 on HI with its gate on LO
     - 3 sites
   * - ep12_a21oi_1
     - Y = !((A1 & A2) | B1)
     - p 1.00 each (A1 and A2 in parallel, then B1), n 0.65 each (A1 and A2
       in series, B1 in parallel)
     - 4 sites
   * - ep12_nand2_1
     - Y = !(A & B)
     - p 1.00 each in parallel, n 0.65 each in series
     - 3 sites
   * - ep12_nor2_1
     - Y = !(A | B)
     - p 1.00 each in series, n 0.65 each in parallel
     - 3 sites
   * - ep12_buf_2
     - X = A
     - first stage p 0.64, n 0.42; output stage p 2.00, n 1.30, each folded
       into two fingers
     - 4 sites
   * - ep12_dfbbp_1
     - Q = D on the rising edge of CLK, with SET_B and RESET_B
     - 34 devices: clock inverter pair, input inverter, four transmission
       gates, four NAND2 and two output inverters, sized as in `Flip-flop set
       and reset`_
     - 28 sites
   * - ep12_sdfbbp_1
     - Q = D, or SCD while SCE is high, on the rising edge of CLK, with SET_B
       and RESET_B
     - 42 devices: those of ep12_dfbbp_1 with a multiplexing inverter and an
       SCE inverter in place of the input inverter
     - 34 sites

The tie keeps every gate off the rails. A diode-connected pull-up holds
``hold`` near VDD, ``hold`` turns on the LO pull-down, and LO turns on the HI
pull-up. ``make tie-powerup`` extracts the tie and ramps its supply from 0 in
1 us, then reports the peak of LO during the ramp and both outputs after 20 us
at ss, tt and ff. The bench fails when an output settles more than 10% of VDD
from its rail, when LO peaks above a quarter of VDD, or when the end of the ramp
disagrees with the operating point of the same netlist.

The build takes each cell through these steps.

1. ``epstick.devices`` reads the transistors from the module.
2. ``epstick.fold`` splits a device wider than the row's largest finger (n
   1.00 um, p 1.24 um) into the fewest fingers that fit. The fingers lie on
   the 0.005 um grid and differ by at most one grid step, so a p device of
   2.60 um gives 0.87, 0.865 and 0.865 um. None may be under 0.42 um, and a
   width off the grid stops the build with the cell, the device and the width.
3. ``epstick.order`` searches for the orders of columns with the fewest
   diffusion breaks and, within that count, the fewest columns, and ranks
   them by cut columns, then channel density.
4. ``epstick.sticks`` writes the stick diagram to ``build/sticks/`` and reads
   it back, and the layout is drawn from what was read.
5. ``epstick.layout`` places the columns and draws the cell, and
   ``epstick.route`` wires it on li1, and on met1 where li1 alone fails. The
   first order and variant that routes with room for the block router's via
   at every signal pin is kept (a 0.32 um met1 pad clear of the cell's own
   met1, as ``make pins`` checks). Where no attempt within the count leaves
   every pin that room, the first layout that routed is kept, and the build
   says so. When none of the orders with
   the fewest breaks routes, orders with one and then two breaks more are
   tried. Each order is tried with both pad phases, with the group
   contact at either end, and with full or sparse contacts (one licon a
   contact, the one farthest from the channel, which frees the tracks near
   the channel).

A stick diagram has a P row and an N row. Each lists the diffusion slots and
gate columns from left to right. A slot holds one net, or ``a | b`` where the
diffusion breaks, and ``.`` marks a column with no finger in that row or a
slot with no diffusion.

::

    * ep12_tie sticks, generated by epstick.sticks
    P  hold hold VDD LO HI
    N  VSS  hold LO  .  .

A column holds at most one p finger and one n finger, of any gates. A row
breaks where it starts a new chain of fingers after an earlier one, because
the finger's left net differs from the right net of the finger before it or
because a column with no finger in that row lies between them. The break's
place is the column where the new chain starts, and a place counts once
whichever rows break there. The fingers of a folded device are parallel
devices on the same nets, so each may stand anywhere in its row, as the kit's
_2 cells place them. Fingers alike in gate, nets and width are placed in one
order only.

The search is a branch-and-bound over columns from left to right. A state is
the set of fingers placed so far and the open net at the end of each row, and
its lower bound is the Euler bound of the fingers still to place: the trails
that cover the rest of each row's graph, less one where the first trail can go
on from the open net. Break budgets are tried from the bound of the empty cell
upwards, a state found to have no order within a budget is remembered, and the
first budget that holds an order gives the least break count. Column budgets
are then tried at that count from the larger row's finger count upwards, and
every order of the first column budget that holds one is ranked: fewest cut
columns first, then the lowest channel density. Channel density is the most
nets that cross one column boundary in the gate channel, where a net's
terminals are its gates and its contacted diffusion. Ties are broken by the
stick diagram, so the order of the devices in the source never decides.
Columns whose p and n fingers share a gate are tried before cut columns.

A p and an n device on the same two diffusion nets form a transmission gate,
and their fingers share a column, one pair a column, even though their gates
differ. Both slots of such a column then carry one net in both rows, so the
gate joins the rows where it stands. The four transmission gates of
ep12_dfbbp_1 are cut columns of this kind, with the p half on one clock phase
and the n half on the other.

The search stops after 200,000 expanded states, or once 2,000 orders of the
least budget are found, and both are counts, never times. A search that stops
on the count before a budget is searched out returns the best order it has,
says that its break count is not proved, and gives the budget it reached as the
lower bound. ``make bench-order`` prints the states, the proof, the breaks and
the width of every cell. With every finger free, a row's least is the Euler
bound of its graph, and only the transmission gates' shared columns can hold a
cell above it. ``tests/cases/breaks/ep12_bridge.py`` has an Euler trail in its
pull-up graph that passes between the two fingers of a folded device, which
free fingers reach at no break. ``tests/cases/larger/ep12_a21oi_2.py`` (two
fingers a device) needs a break with its fingers side by side, and reaches
none, at the kit's seven sites, with them apart.

A cell whose devices fall into parts that share no diffusion net but VDD and
VSS, such as the stages of a buffer or a flip-flop, is first ordered part by
part. Two parts can meet with no break only where both rows of the one end on
a rail and both rows of the next start on it, so each part is searched once
for each choice of rail, or none, at each of its four ends, for its least
breaks and then its fewest columns. A small search over the parts then places
them one after another, counting a break at each meeting whose ends differ,
and keeps every placing of least breaks and columns. The whole cell is then
searched with that count as its ceiling: the joined count is proved where it
meets the Euler bound of the whole cell or where the whole search finds no
order below it, and the whole search's own orders at the least breaks and
columns rank first. A joined order never shares a column between two parts,
and the flip-flops route only on orders that do: ep12_sdfbbp_1's pull-ups of
sn stand in the middle of the slave latch's. The joined orders follow as
fallbacks. A cell with a part that holds fingers of one row only, such as the
tie, is searched whole.

Cells larger than the library's are kept as cases in ``tests/cases/larger/``:
a four-input nand, a three-stack AOI (a31oi), a four-input AOI (a22oi), a
four-input OAI (o22ai), a mux with an inner inverter on its select (five
fingers a row), an inverter whose devices fold unevenly, and two cells with
transmission gates (a mux of two gates, and an XOR with one gate whose p half
is on B and n half on its complement). ``make cases`` builds them into ``build/cases/`` and runs
``signoff`` drc, lvs and lef on them through ``tests/cases/larger/cases.toml``,
apart from the library, and ``tests/test_larger.py`` builds each of them in the
tests. A case that fails keeps a row ``epstick:cases:CELL`` in
``signoff/pending``, with ``cases:drc:CELL``, ``cases:lvs:CELL`` and
``cases:lef:CELL`` when it has no layout to check.

``epstick.breaks`` counts the least breaks of every logic cell again, with no
code of ``epstick.order``. It builds each row's graph with networkx (diffusion
nets as vertices, fingers as edges). A cell of up to six fingers is
enumerated in every sharing, order and flip, and the result is checked
against the Euler bound of the graphs. A larger cell is decided by the Euler
bound where the built diagram reaches it, or else by the check's own
branch-and-bound within 200,000 states. A cell that neither decides is
reported as undecided, which never counts as at the least. ``make`` writes
its table to ``build/reports/breaks.md``, and ``make views`` copies it to
``reports/``. A cell whose stick diagram has more breaks than the least is a
miss, and needs a row ``epstick:breaks:CELL`` in ``signoff/pending``. While
fewer than 90% of the logic cells are at the least, ``epstick:breaks:share``
stands there too. A test checks both ways: every miss has its row, and no row
names a cell at the least.

A slot is contacted when its net is a rail, a port, or used anywhere else in
the cell, and left bare when it only joins two fingers in series. Columns are
placed at the kit's spacings: 0.42 um between gates across a contacted slot
(licon.11 is 0.05 um for standard-cell gates in Magic's rules) and across a bare
one (the poly pads need it), 0.50 um where two neighbouring pads share a
track, 0.48 um where the fingers on either side of a slot differ in width
(0.475 um rounded up, so that a contact between them stays on the grid),
and a diffusion break keeps difftap.3 between the two ends. Where two fingers
of different widths share a slot, the diffusion steps poly.4 (0.075 um) past
the narrow gate, which leaves the wide finger its full width poly.7 (0.25 um)
past its own gate. The cell width is rounded up to whole sites and the columns are
centred in it.

Each gate has one poly contact in the channel, on the 1.53 or the 2.21 track,
alternating between neighbouring columns. The router tries both phases of
that alternation. Neighbouring columns on one gate net, such as the folded
fingers of ep12_buf_2, form a group: one poly bar joins their gates along the
group's contact track, and one poly contact serves them all, so that an output
can cross the channel between them on li1. A column whose p and n gates differ has its poly cut in the
channel, with the n half contacted on 1.53 and the p half on 2.21. The li1
over a poly contact takes its li.5 enclosure across the gate (0.33 by
0.17 um), which leaves the 1.19, 1.87 and 2.55 tracks free for wires to cross
the channel between the pads.

``epstick.route`` is a maze router on a grid of the li1 tracks, the contact
columns and the gate columns. It joins each net from its contacts, nets with
more terminals first, and keeps li.3 from every other net. Rail contacts run
straight to the rails. Every signal port then needs a track crossing with a
0.17 um square of li1 around it, and the router adds a stub to the nearest
crossing when none is covered. Crossings where the block's router has room
for its via are taken first: a 0.32 um met1 pad (via1 with its met1
enclosure) must keep met1.2 from the cell's own met1. A net that cannot be
routed in any order stops the build with an error that names the cell and the
net, and no view of that cell is written. ``make pins`` checks the crossings
again on the LEF, the room for the via included, and fails on a pin without
one unless the cell has a row ``epstick:pins:CELL`` in ``signoff/pending``.

A cell is first laid out on li1 alone, in the ranked orders and their eight
variants (pad phase, group contact at either end, full or sparse contacts),
for up to 64 routing attempts. Only when none of those routes may the router
use met1, for up to 128 attempts in all.

Two lower bounds refuse a layout before it is wired, and the build counts it as
an attempt that a bound skipped. met1 runs only along the tracks, so a net
with terminals both below and above a track must pass through an li1 node on
that track, and the nodes of two nets on one track lie at least a wire and a
space (0.34 um) apart. Where more nets must cross one track than the nodes
that are clean for them allow, no router can wire the layout on either layer.
On li1 alone, every path passes through a node at each grid x between its
ends, so the nets that must cross one x need as many tracks there, each clean
for its own net (a matching of nets to tracks). Both bounds take the shapes
drawn before routing (contacts, pads and through strips) and nothing else, so
they never refuse a layout that routes. ``make bench-bounds`` routes every
attempt of the ladder on the first eight orders of each logic cell and larger
case with the bounds only watched, and fails where one refused a layout that
routed. Run cell by cell with ``python -m epstick.boundbench`` at 089db0a, it
found 460 of 3,672 attempts refused and none of them routed. The bounds refuse
every attempt of both flip-flops before the negotiated ones with through
strips (200 of 216 each), 54 of ep12_a31oi_1's and 6 of ep12_tgmux2_1's, and
none of the other cells', whose layouts route early in the ladder. met1 runs along the horizontal tracks
between the rails (y = 0.51 to 3.57 um), 0.14 um wide (met1.1), and meets li1
through an mcon whose met1 pad reaches met1.5 (0.06 um) along the track and
met1.4 (0.03 um) across it. Every mcon keeps ct.2 (0.19 um) from every other,
and met1 keeps met1.2 (0.14 um) from the rails and from other nets. Each
layout of the met1 pass is tried twice: with li1 first net by net, and with
li1 kept mostly to the columns (a run along a track costs four times its
length), which leaves the channel to the nets that must cross between the
rows. Signal pins are on li1, and every met1 shape other than the rails is an
obstruction in the LEF, because the block's router cannot use it. The one
exception is a pin whose li1 holds no track crossing with room for the block
router's via: it also carries its net's met1 as pin geometry, one label on
each connected piece, so that the router can land a via1 on the wire.
``make pins`` then asks for a track crossing on that met1 where the via1's
met1 landing (0.32 um along the wire, 0.26 um across, for via.5a and via.4a)
keeps met1.2 from every obstruction, measured on the shapes themselves.
ep12_sdfbbp_1's SET_B is the only such pin. Its first layout left it no via
on li1, and with the same layout and SET_B on li1 alone, the block's detailed
router found no access point to it on 2 of its 16 instances (DRT-0073). With
its met1 as pin geometry the block routes. The cells of the first release
route on li1 alone, and ``tests/test_layers.py`` fails if one of them draws
met1 beyond its rails. The flip-flops need met1, and the same test checks that
each of ep12_dfbbp_1's met1 shapes off the rails lies in an OBS rectangle of
its LEF.

Each layout of the met1 pass is tried twice more after those. Negotiated
routing (``epstick.negotiate``) routes every net in rounds. In each round a
wire may overlap or come too close to another net's wire at a price that grows
by 1.6 times a round, and every place still shared at the end of a round
costs more in all later rounds. Routing ends when no place is shared and the
fills of every net are clean. It fails after 40 rounds, or after six rounds in
which the count of shared places found no new least, unless the last round
ended with one pair of places shared or none. The six rounds come from a
profile of 50 negotiations, eight orders each of ep12_dfbbp_1, ep12_sdfbbp_1
and ep12_tgmux2_1 with 40 rounds each. Of the 21 that routed, one spent 12
rounds with nothing shared but a failing fill and one 16 rounds at one pair,
and none of the others went more than 3 rounds without a new least. met1 over a port's
li1 costs 2.0 um of wire more from the first round, so that the pin keeps a
crossing that the block's router can reach. The clocked block found this: its
first run stopped in global routing because ep12_dfbbp_1's CLK lay under the
cell's own clock wire. The last two attempts
join the rows through the channel as well. A through contact carries one
signal net at the same place in both rows, such as a transmission gate's slot
or an inverter's output. The first of the two attempts uses shared slots and
row ends, and the second the sides of diffusion breaks too. The slot is
widened so that one li1 strip runs straight from the n contact to the p
contact and keeps li.3 from the pads of both neighbouring gates, 0.42 um
between the strip's centre and each gate's centre. This is the only way in
which a net without a gate of its own can cross the two pad tracks, because a
li1 wire in a plain slot lies 0.21 um from the neighbouring gates and meets
their pads. ep12_tgmux2_1 routes with its breaks joined too, in 8 sites.
ep12_dfbbp_1 has 17 columns and 3 breaks. Its first order is 23 sites wide
with no through strips, 27 with shared slots and row ends joined and 28 with
the breaks joined too. It routes at 27 sites, but with no room for the block
router's via at D, SET_B and RESET_B, so the build goes on and keeps the next
attempt, at 28 sites with room at every pin, 2 more than the kit's dfbbp_1.
ep12_sdfbbp_1 has 21 columns and 4 breaks, 27 sites with no through strips,
32 with shared slots and row ends joined and 34 with the breaks joined too. It
routes only at 34 sites, where SET_B has no room for the via on li1, and no
later attempt within the count routes, so it is built at 34 sites, 3 more than
the kit's sdfbbp_1, with SET_B's met1 as pin geometry too. Both area goals are
listed misses (``make cells`` in issue 27). A net that
routes on neither layer stops the cell with an error naming the cell, the
net and both layers, for example
``ep12_crossed: route: net Y cannot be routed on li1 or met1``.

Antenna areas are taken from the drawn geometry: ANTENNAGATEAREA is the gate
area on a pin, and ANTENNADIFFAREA the diffusion between each gate edge and
the middle of a shared slot or the end of the diffusion.

Flip-flop set and reset
~~~~~~~~~~~~~~~~~~~~~~~

ep12_dfbbp_1 is a rising-edge D flip-flop with an asynchronous set (SET_B) and
reset (RESET_B), both active low. D drives the gates of one inverter only, and
its output !D enters the master latch through a transmission gate while CLK is
low. Each latch is two NAND2 gates and a transmission gate that closes the
loop: mn = !(m & SET_B) and mf = !(mn & RESET_B) in the master, sn = !(s &
SET_B) and sf = !(sn & RESET_B) in the slave. The slave takes mf through a
transmission gate while CLK is high. SET_B and RESET_B each force mf, sn and sf
directly, so each acts whatever the clock does. Q is driven by an inverter from
the slave node s, and Q_N by an inverter from sn, one sized NAND2 from s.

.. list-table:: ep12_dfbbp_1 before and after issue 27, extracted, tt, 53 ps and 3.6 fF (``python -m epstick.datasheet`` at 56fe606 and in issue 27)
   :header-rows: 1

   * - Figure
     - First release
     - Issue 27
     - sky130_fd_sc_hd__dfbbp_1
   * - CLK to Q, rise / fall (ps)
     - 468.7 / 422.1
     - 292.0 / 278.0
     - 539.3 / 440.4 (bench)
   * - CLK to Q_N, rise / fall (ps)
     - 615.1 / 631.0
     - 388.0 / 386.2
     - 396.1 / 470.9 (bench)
   * - D capacitance (fF)
     - 5.460
     - 1.784
     - 1.595 (table)
   * - Hold of D, rising / falling (ps)
     - 110.7 / -13.9
     - -55.7 / -132.6
     - -51.0 / -95.0 (table)
   * - Setup of D, rising / falling (ps)
     - -12.8 / 151.9
     - 103.3 / 337.0
     - 75.4 / 177.6 (table)
   * - Minimum pulse width of CLK, high / low (ps)
     - 347.7 / 383.3
     - 193.2 / 550.2
     - 264.1 / 319.2 (table)
   * - Clock energy, rise plus fall, on the bench (fJ)
     - 54.62
     - 71.19
     - 42.61
   * - Width (sites)
     - 26
     - 28
     - 26

The input inverter and the sized stages cost setup of D falling and the low
pulse of CLK: D's new value must pass the inverter, the input transmission
gate, mn and the larger mf before the master closes. The clock energy goal and
the width goal are listed misses: the two clock wires hold 10.3 fF against the
kit's 5.7 fF.

.. list-table:: ep12_sdfbbp_1 before and after issue 27, the same way
   :header-rows: 1

   * - Figure
     - First release
     - Issue 27
     - sky130_fd_sc_hd__sdfbbp_1
   * - CLK to Q, rise / fall (ps)
     - 491.0 / 414.8
     - 298.2 / 262.7
     - 549.6 / 442.6 (bench)
   * - CLK to Q_N, rise / fall (ps)
     - 657.3 / 691.1
     - 359.0 / 378.3
     - 398.2 / 481.2 (bench)
   * - D, SCD and SCE capacitance (fF)
     - 11.100, 10.998, 3.557
     - 1.854, 1.750, 5.534
     - 1.542, 1.744, 2.621 (table)
   * - Hold of D, rising / falling (ps)
     - 27.0 / -80.9
     - -122.3 / -430.3
     - -95.3 / -308.8 (table)
   * - Setup of D, rising / falling (ps)
     - 153.1 / 215.0
     - 183.9 / 651.7
     - 121.7 / 401.2 (table)
   * - Minimum pulse width of CLK, high / low (ps)
     - 376.3 / 426.3
     - 179.9 / 662.3
     - 264.1 / 421.4 (table)
   * - Clock energy, rise plus fall, on the bench (fJ)
     - 57.15
     - 73.05
     - 45.45
   * - Width (sites)
     - 35
     - 34
     - 31

The multiplexing inverter's stacks of two slow D's path further, so setup of D
falling and the low pulse of CLK are longer than the kit's. D misses its goal
of 1.2 times the kit's (1.850 fF) by 0.004 fF, and SCE its goal by 2.4 fF,
because its wire runs between the SCE inverter and the select columns that the
order search sets apart. Both capacitances, the clock energy and the width are
listed misses.

ep12_sdfbbp_1 has the same clock pair, latches and outputs. Its input stage is
a multiplexing inverter, dn = !((D & !SCE) | (SCD & SCE)): two stacks of two
devices in each row, one on D and sce_n's phase, one on SCD and SCE's, with an
inverter giving sce_n. D, SCD and SCE drive gates only, and
``tests/test_flop_inputs.py`` fails if a data pin of a flip-flop reaches
diffusion in a committed schematic, unless a row
``epstick:flop:CELL.inputs_on_gates`` in ``signoff/pending`` lists the cell.

In the first release ep12_sdfbbp_1's scan multiplexer was two transmission
gates on D and SCD, which fed the master through a third, so D and SCD carried
the master latch (11.1 and 11.0 fF).

.. list-table:: Devices of both flip-flops (W in um, p then n)
   :header-rows: 1

   * - Stage
     - Devices
     - Load it is sized for
   * - clkn, the inverter of CLK
     - 0.64, 0.75
     - the clkp inverter, four transmission-gate devices (2.10 um) and the
       clock wire
   * - clkp, the inverter of clkn
     - 1.00, 0.65
     - four transmission-gate devices (2.10 um) and the clock wire
   * - input inverter (ep12_dfbbp_1) or multiplexing inverter (ep12_sdfbbp_1)
     - 0.42, 0.42 each
     - the master's input transmission gate
   * - mn, the master's NAND2 on SET_B
     - 0.64, 0.64 each
     - mf's gates
   * - mf, the master's NAND2 on RESET_B
     - 1.24, 1.00 each
     - the slave node through its transmission gate: Q's inverter, sn's gates
       and the wire
   * - slave transmission gate
     - 0.84, 0.84
     - the same
   * - sn, the slave's NAND2 on SET_B
     - 0.84, 0.84 each
     - Q_N's inverter and sf's gates
   * - other transmission gates, sf, and the SCE inverter
     - 0.42, 0.42 each
     - feedback only
   * - Q and Q_N inverters
     - 1.00, 0.65
     - the output load

.. list-table:: Outputs of ep12_dfbbp_1 against SET_B and RESET_B
   :header-rows: 1

   * - SET_B
     - RESET_B
     - Q
     - Q_N
   * - 1
     - 1
     - D at the last rising edge of CLK
     - !Q
   * - 0
     - 1
     - 1
     - 0
   * - 1
     - 0
     - 0
     - 1
   * - 0
     - 0
     - 0
     - 0

With SET_B and RESET_B both low, mf and sf are high, so s is high whatever
the clock does, and sn is high too: Q and Q_N are both low. The cell's ``FLIPFLOP`` gives this state to Liberty as
``clear_preset_var1`` and ``clear_preset_var2`` (both L). When one of the two
is released well before the other, the one still low decides the state: you
get Q = 1 when RESET_B is released first while SET_B stays low, and Q = 0 when
SET_B is released first while RESET_B stays low. Released together, or with
SET_B released shortly after RESET_B, the cell keeps the reset state (Q = 0,
Q_N = 1). The Verilog model follows the order of the two events alone, and
neither it nor the Liberty checks the time between them, so release SET_B and
RESET_B well apart. Once both are high, the flip-flop holds its state until
the next rising edge of CLK captures D.

``make bench-dfbbp`` simulates the schematic netlist from
``epstick.netlist`` in one transient of 31 phases at tt_025C_1v80 and
ss_100C_1v60, with 3.6 fF on each output, and writes every phase to
``reports/ep12_dfbbp_1_bench.md``. The phases cover capture of 0 and 1, hold
with D moving while CLK is low and while it is high, set and reset with the
clock rising and falling, both inputs low, both release orders and a capture
after each. Q and Q_N are read 50 ps before each phase ends, and a phase passes
when both are within 10% of VDD from their expected rails. The bench fails on
a failed phase, a missing measurement or an ngspice error. These are the
phases of set and reset in that run, with every phase passing:

.. list-table:: Q and Q_N (V) at the end of each phase, from ``make bench-dfbbp``
   :header-rows: 1

   * - Phase
     - SET_B, RESET_B
     - tt_025C_1v80
     - ss_100C_1v60
   * - set
     - 0, 1
     - 1.800, 0.000
     - 1.600, 0.000
   * - reset
     - 1, 0
     - 0.000, 1.800
     - 0.000, 1.600
   * - both low, CLK high
     - 0, 0
     - 0.000, 0.000
     - 0.000, 0.000
   * - both low, CLK low
     - 0, 0
     - 0.000, 0.000
     - 0.000, 0.000
   * - RESET_B released first
     - 0, 1
     - 1.800, 0.000
     - 1.600, 0.000
   * - SET_B released first
     - 1, 0
     - 0.000, 1.800
     - 0.000, 1.600

In the same run, clock to Q (50% of CLK to 50% of Q) on the schematic, which
has no wiring, is 154 ps when Q rises and 153 ps when it falls at
tt_025C_1v80, and 228 ps and 230 ps at ss_100C_1v60 (``make bench-dfbbp`` on
the circuits of issue 27). The captures after each release give the same
figures within 1 ps.

``make bench-sdfbbp`` runs the same bench on the schematic of ep12_sdfbbp_1 in
41 phases, written to ``reports/ep12_sdfbbp_1_bench.md``. It captures from D
with SCE low while SCD holds the opposite level, and from SCD with SCE high
while D holds the opposite level, both polarities each. It holds while SCE or
SCD moves with the clock low and high, and then repeats the set, reset and
release phases of ep12_dfbbp_1. Every phase passes at both corners in the run
of ``make bench-sdfbbp`` on the circuit of issue 27, where clock to Q is
154 ps whether Q rises or falls at tt_025C_1v80, and 228 ps (rising) and
231 ps (falling) at ss_100C_1v60, whether D or SCD is captured.

Adding a cell
-------------

A new cell joins the library through its source and a few lines of
configuration. ``tests/cases/adding/ep12_nand3_1.py`` is a three-input nand
that was taken through these steps once in a clone of the project, and it is
kept there rather than in ``cells/``.

1. Write ``cells/ep12_NAME.py``. It defines an Hdl21 module named after the
   file, with its ports in the order inputs, outputs, VDD, VSS, VPB, VNB,
   sets ``LAYOUT = "logic"`` (or the kind of a cell with no device chain),
   and gives ``FUNCTION`` for every output.
2. Build it alone with ``make ep12_NAME``. A cell that fails stops with the
   cell and the stage in its one-line error.
3. Copy ``build/spice/ep12_NAME.spice`` into ``cells/`` once by hand.
   ``signoff extract`` reads the schematic from ``cells/``, so ``make views``
   cannot run before the first copy exists. From then on, ``make views``
   keeps it up to date and the ``rebuilt`` check compares it with the rebuilt
   one.
4. Add the name to ``cells`` under ``[library]`` in ``signoff/ep12.toml``. A
   cell with no logic also needs a ``[[cell]]`` entry with its stated bench
   and reason.
5. Give the cell an area goal. The goals of ``signoff/ep12.limits.toml`` come
   from the specification and are locked, so a goal of your own goes into
   ``signoff/ep12.toml`` as a ``[[goal]]`` on ``ep12_NAME.area_um2``. It may
   tighten a locked goal but never loosen one. The library's goals are the
   width of the nearest sky130_fd_sc_hd cell times 4.08 um, plus 0.0005 um2.
6. Name the nearest kit cell in ``PARTNERS`` in ``epstick/datasheet.py``, so
   the datasheet compares the two. The kit cell must have a SPICE netlist and
   a tt Liberty entry. A flip-flop needs no entry, because its kit cell is
   found by its ff function.
7. Run ``make views`` and then ``make check``, and commit the source, the
   configuration and every view together.

The block must hold every row cell, and ``signoff`` routed fails otherwise.
ABC chooses logic cells from the tt Liberty, so a new logic cell that it never
chooses must be placed in the block by hand (a short chain that drives a real
output), and a new cell with no logic needs a fixed instance in the flow. In
the run with ep12_nand3_1, ABC placed it four times, and ``make check`` ended
with every check passing but the two listed flip-flop goals (SIGNOFF OPEN,
with the cell's own goal of 7.5077 um2 met at 7.5072 um2).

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
``gnd`` is written ``gnd_1``. A suffix is free only when no name of the cell
takes it, including names declared later, so a declared name is never renamed
to make room. With ports ``a`` and ``A`` and a signal ``a_1``, the port ``A``
is written ``A_2`` and ``a_1`` keeps its name. Element names are unique among
themselves in the same way, and subcircuit names across the netlist.

An Int is written in decimal, and a Float in plain decimal unless the exponent
form is at least three characters shorter (``0.15``, ``1000``, ``0.0001``,
``1e-12``, ``1e6``). A header or element line longer than 80 columns is broken
between tokens with continuation lines that start with a plus and a space, and a token that fits on no line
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

Characterisation
----------------

``make lib`` runs ``signoff extract`` on every cell and characterises the
netlists it writes, which are the netlists that sign-off simulates again.
``epstick.characterize`` writes one ngspice deck for each cell and corner that
holds every arc, table point, capacitance, leakage and energy bench, and runs
the decks in a pool of workers, each in a folder of its own under
``build/char/`` with one ngspice thread. The decks include the kit's
continuous model files directly, as sign-off's own decks do, which loads the
same models as ``.lib sky130.lib.spice`` in under a second.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Corners
     - tt_025C_1v80 and ss_100C_1v60 (``make lib``); ff_n40C_1v95 by ``make
       lib-corners``. ss_100C_1v60 bounds timing at 100 C only. The hvt
       pull-ups are slower at low temperature, and no shipped Liberty covers
       slow devices there.
   * - Input slew, 20% to 80%
     - 10, 23, 53, 122, 282, 651 and 1500 ps, as a straight ramp
   * - Output load
     - 0.5, 1.3, 3.6, 9.5, 25.4, 67.9 and 181.3 fF
   * - Thresholds
     - 50% for delay, 20% and 80% for slew, slew_derate_from_library 1
   * - Pin capacitance
     - charge into the pin over the swing, at 53 ps and 0.5 fF, the largest
       over the side states that let the pin switch an output
   * - Leakage
     - supply power at the operating point of every input state
   * - Internal power
     - supply energy of each output edge, less the charge that the load took
       on the rising edge (C VDD times the output's swing over the window)

An arc is characterised in every side state that lets its input switch the
output, and each table entry is the slowest of them. The B1 arc of
ep12_a21oi_1 has three such states (A1 A2 = 00, 01 and 10). Liberty files are
written to ``build/lib/`` and copied to ``lib/`` by ``make views``.

Each table point is one transient with a rising and a falling input edge. The
sources and the load are changed with ``alter`` between transients, so the
circuit is parsed once a deck. ngspice picks every step from its own error
estimate, with the tolerances below, and no step is longer than a fiftieth of
the transient. The default charge tolerance (10 fC) is larger than all the
charge a _1 cell moves, so under it the steps grew until delays were tens of
ps out.

.. list-table::
   :header-rows: 1

   * - Option
     - Value
     - Default
   * - ``reltol``
     - 5e-5
     - 1e-3
   * - ``chgtol``
     - 1e-18 C
     - 1e-14 C
   * - ``trtol``
     - 1
     - 7

The settle window after each edge is 2 ns, 50 ns/pF of load and two input
slews. At the two largest loads a weak output is still a few millivolts short
of its rail when the window ends (8 mV for ep12_a21oi_1's A1 arc at 181 fF
and tt), so the load's share of the supply energy is taken from the output's
own swing. Before commit 1cb00a2 it was taken as C VDD\ :sup:`2`, and
rise_power read up to 23% low at tt at those loads.

``make compare-lib`` (run by ``make check``) holds every entry of the built
Liberty at tt and ss to the committed one. An entry fails when it differs by
more than 1% and by more than its floor, 1 ps for times and 0.03 fJ for
energies. Capacitance and leakage have no floor. Near-zero energies, such as
the falling edges of ep12_a21oi_1's B1 arc, moved by up to 0.01 fJ when the
committed deck was run again at half its step, so a share alone cannot hold
them. The cells, pins, groups and indices must match exactly.

``make second`` runs two hand-written decks of ``tests/cases/second/`` that
share no code with the characteriser: ep12_a21oi_1's A1 arc at 53 ps and
9.5 fF with a step of a twentieth of the slew, and the setup of
ep12_dfbbp_1's D rising at the 10 ps corner of its table, found by bisection
of whole-ps offsets. Both load the kit's models through ``.lib
sky130.lib.spice tt``. The delays and transitions must agree within 3%, the
energies within 5% and the setup within 3% or 3 ps, which catches a factor of
2 or an exchanged edge at every figure.

A leakage under 1 fW (0.000001 in the Liberty's unit of 1 nW) is written as
1 fW, because the operating point at a gmin of 1e-15 S resolves no less. A cell
with no path from VDD to VSS, such as ep12_tie or a decap, reads rounding
residue of either sign there, up to 0.11 fW at tt, ss and ff. The least
leakage of any state of a logic cell is 4.3 fW (ep12_nand2_1 with both inputs
low, at ff_n40C_1v95). A reading below -1 fW is larger than any residue and
stops the characteriser. Note that ``signoff``'s arcs check compares each
leakage state within a factor of 1.35 with no absolute margin, so a logic cell
with a state at the floor would fail there. The tie has no input and is not
compared, and the cells with no logic stand on their own benches.

Flip-flops
~~~~~~~~~~

A cell whose source gives a ``FLIPFLOP`` is characterised by
``epstick.seqchar``, with one deck for each corner that runs in a single ngspice
process. Every bench starts from a stored state. An operating point with clear
or preset asserted stores the value, a second one at the bench's own input
levels gives every inner net, and ``alterparam`` and ``reset`` pass these nets
to the ``.ic`` of the transients that follow. The Liberty entries of
ep12_dfbbp_1 and ep12_sdfbbp_1 hold:

.. list-table::
   :header-rows: 1

   * - Entry
     - Pins
     - Table
   * - ``ff ("IQ", "IQN")``
     - next_state, clocked_on, clear, preset and both clear_preset_var from
       ``FLIPFLOP``
     -
   * - rising_edge, non_unate
     - CLK to Q and Q_N
     - 7 by 7, clock slew by load
   * - preset, negative_unate
     - SET_B to Q, RESET_B to Q_N
     - 7 by 7, rise only
   * - clear, positive_unate
     - RESET_B to Q, SET_B to Q_N
     - 7 by 7, fall only
   * - setup_rising, hold_rising
     - every pin of next_state against CLK, both edges (D; D, SCD and SCE
       of ep12_sdfbbp_1)
     - 3 by 3, data slew by clock slew (10, 122 and 1500 ps)
   * - recovery_rising, removal_rising
     - SET_B and RESET_B against CLK
     - 3 by 3
   * - min_pulse_width
     - CLK high and low, SET_B and RESET_B low
     - one value for each of the three slews
   * - internal_power
     - CLK, with the selected data pin held at the stored value and SET_B and
       RESET_B high, at both levels of SCE in ep12_sdfbbp_1
     - rise and fall energy by clock slew
   * - leakage_power
     - every input vector with each value it can store (20 states; 40 for
       ep12_sdfbbp_1, whose unselected data pin is held low)
     -
   * - ``test_cell``
     - ep12_sdfbbp_1 only: the ff group with next_state D, and the pins with
       the signal_type of the table below
     -

SET_B to Q_N is a clear arc and RESET_B to Q_N a preset arc, as in the kit's
Liberty, because a preset arc times an output that rises and a clear arc one
that falls. The set and reset tables are the slowest of the four clock and
data levels. The states with SET_B and RESET_B both low are left out of them,
as sign-off's arcs check leaves them out. Pin capacitance is the largest of
two states for each pin: the first release's D of ep12_dfbbp_1 read 5.6 fF at
tt while the master latch was open and 1.3 fF while it was closed, and the
input inverter that issue 27 put in front of it reads 1.78 fF.

A constraint is the least offset between the 50% points of its two edges at
which the cell passes, with 0.5 fF on each of Q and Q_N in every race. A
capture passes when every output ends within 10% of VDD of its rail, with a
delay no more than 10% above the delay at an offset 1.5 ns beyond both ramps.
A removal passes when neither output moves by more than 10% of VDD. A pulse
width is found the same way on the width of the pulse, and a pulse shorter
than its ramp is the triangle of its two ramps. Each race starts from a stored
value that the other order of its edges would leave different, and each table
is the largest over the races that fill it. The search has counts, never
times, as its limits. Each transient gives a pass or a failure and a margin,
the natural log of the worst output's push-out over 10% (or of its glitch over
the band, for a removal). The margin is smooth near the limit and has no value
where an output ends at the wrong rail. From the guess the search walks
towards the side that it has not yet seen, and then narrows the window between
the least pass and the greatest failure. Where two margins are known, each
next offset is where the line through them crosses zero, moved half a
resolution past it towards the end that did not move last, so that a good line
closes the window in two transients. Where they are not, or where the window
did not halve over the last two steps, it halves. The first step of a grid
point follows the slope of the margins at the grid point before.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Resolution
     - 1 ps
   * - First step
     - 4 ps from a guess of three neighbouring grid points or of the race
       before in the same table, 16 ps from one neighbour, and 64 ps for the
       first point of a table, a step onto the 1.5 ns slew (guessed by
       carrying the first step's change on in proportion to the ramps) and
       each new slew of a pulse
   * - Walk with no failure or no pass
     - steps doubled at most 10 times; then the characteriser stops and
       names the table and grid point
   * - Transients
     - at most 60 for one grid point

Several copies of the cell at different offsets in one transient would halve
the window more than once a transient, but ngspice's time on one transient
grows faster than the number of copies. Ten 4 ns transients of ep12_dfbbp_1
at ss took 1.1 s with one copy, 1.7 s with two, 3.1 s with four, 8.0 s with
eight and 29.3 s with sixteen, so each bit of the window costs more with
copies than without. The tolerances of the combinational decks took
ep12_sdfbbp_1's ss deck from 198 s to 747 s, and half as many steps a
constraint transient moved ep12_dfbbp_1's constraints by up to 14 ps, so the
constraint transients keep ngspice's own tolerances and a fixed largest step.

Each deck prints its count of transients and its time, and the workers take
the decks with the most transients first. The table gives the decks of
``python -m epstick.characterize tt_025C_1v80 ss_100C_1v60 --workers 3`` at
commit 6df5317 and at commit c7926fc, run side by side on three cores each of
an 8-core machine while CI ran on two more, so one figure can be off by a
fifth.

.. list-table::
   :header-rows: 1

   * - Deck
     - Transients before
     - Time before
     - Transients after
     - Time after
   * - ep12_a21oi_1, tt and ss
     - 250, 250
     - 78.4 s, 74.8 s
     - 250, 250
     - 10.4 s, 10.5 s
   * - ep12_nand2_1, tt and ss
     - 100, 100
     - 23.6 s, 20.3 s
     - 100, 100
     - 3.6 s, 3.9 s
   * - ep12_dfbbp_1, tt and ss
     - 1520, 1563
     - 91.6 s, 120.1 s
     - 1264, 1244
     - 75.6 s, 95.7 s
   * - ep12_sdfbbp_1, tt and ss
     - 2422, 2497
     - 167.1 s, 215.1 s
     - 1869, 1817
     - 143.3 s, 153.2 s

A flip-flop deck is 490 delay-table transients at fixed steps, about 1,200
constraint transients of about 170 steps each, and its references. At commit
dfddf3a, alone on one core of the same machine, ep12_sdfbbp_1's ss deck took
156 s and ep12_a21oi_1's tt deck 7.6 s. The flip-flop stays well above its
60 s budget at ss, which is listed in ``signoff/pending``.

The constraint transients step at most 1/600 of their length, but never less
than 20 ps, which can move a constraint by a few ps. Until issue 27 the
fraction was 1/150. On the redrawn ep12_dfbbp_1 the setup of D rising at 10 ps
slews then read 100.9 ps, where the fine deck of ``make second`` finds 104 ps,
3.1% apart against its 3%. At 1/600 it reads 102.4 ps, and ep12_sdfbbp_1's
constraints at ss move by up to 3.6 ps (``python -m epstick.characterize`` on
one core for each cell and corner, issue 27). ``tests/test_seqchar.py``
compares the setup of D rising at a data slew of 1.5 ns and a clock slew of
10 ps, a grid point that sign-off's check never draws, with a scan of its own
at 1 ps offsets and 2 ps time steps on the schematic netlist. The
characteriser gives 175 ps and the scan 177 ps, and the test allows 5 ps.

The characteriser reads next_state either as one data pin or as a scan
multiplexer of three inputs, in any equivalent form. The pin selected while the
third is low is the data pin, the other is the scan input, and the third is
the scan enable. For ep12_sdfbbp_1, ``(D&!SCE)|(SCD&SCE)`` gives D, SCD and SCE.
Any other next_state stops the characteriser before its deck is written, as
does one that reads the clock, clear or preset.

Each setup and hold bench holds the other pins of next_state at levels where
the pin under test decides the captured value, and there is one bench for
each way that an edge of the pin can move that value:

.. list-table::
   :header-rows: 1

   * - Pin
     - Other pins
     - Benches for each edge, setup and hold each
   * - D
     - SCE low, SCD low
     - 1
   * - SCD
     - SCE high, D low
     - 1
   * - SCE
     - D low and SCD high, then D high and SCD low
     - 2, and the table is the larger of the two

The tables of SCD start from those of D, with the trusted window of 64 ps,
because the two paths through the multiplexer are alike. The two benches of
SCE each start afresh, because the results of one side state are a poor guess
for the other. Each leakage state costs two operating points and two ``reset``
commands, so the scan flip-flop's leakage states hold the data pin that SCE
leaves out low. That halves them from 80 to 40, and every SCE, CLK, SET_B,
RESET_B and selected data level is still covered.

Recovery, removal, pulse width and the set and reset arcs are measured with
SCE and SCD low, as in ep12_dfbbp_1. The clock arcs are measured in the same
mode, through D. The ``test_cell`` group follows the kit's scan cells:

.. list-table::
   :header-rows: 1

   * - Pin
     - signal_type in test_cell
   * - SCD
     - test_scan_in
   * - SCE
     - test_scan_enable
   * - Q
     - test_scan_out
   * - Q_N
     - test_scan_out_inverted

Its other pins carry only their direction. The cell's own pins carry no
signal_type, as in the kit's Liberty.

``epstick.verilog`` writes the functional models with a ``specify`` block whose
delays are the tt Liberty's cell_rise and cell_fall at the third slew (53 ps)
and the third load (3.6 fF).

A flip-flop's ``specify`` block is read from the timing groups of its tt
Liberty entry. The clock, preset and clear arcs use the same point as the
logic cells. ``$setuphold`` and ``$recrem`` take the middle of their 3 by 3
tables, where both pins have a slew of 122 ps, and ``$width`` takes the middle
slew of its table. Each check on the clock is guarded by ``&&& enabled``,
which is low while SET_B or RESET_B is asserted, as in the kit's models. The
checks carry no notifier, so a violation never drives Q to x. Icarus Verilog
applies the path delays under ``-gspecify`` but skips the timing checks with a
warning.

``tests/test_release_orders.py`` drives each flip-flop's model with the
phases of its schematic bench (31 for ep12_dfbbp_1 and 41 for ep12_sdfbbp_1)
and compares Q and Q_N at the end of each phase with ngspice on the schematic
netlist at tt. Every phase must agree, both release orders (RESET_B released
first while SET_B is low, and the reverse) among them, for the written and the
committed model. A model that wakes only on the edges of SET_B and RESET_B
(``tests/cases/verilog/ep12_dfbbp_1_edge.v`` and its scan twin) must first
depart from the circuit at exactly those two phases.

``make datasheets`` takes the nearest sky130_fd_sc_hd cells through ``signoff
extract`` too, runs the same benches on them at tt, and writes a page for every
ep12 cell, with a plot of delay against load for the logic cells. Every figure
of a logic cell is read at the third slew and the third load of the tables
(53 ps and 3.6 fF) and given in three columns: the ep12 cell, the kit cell on
the same benches, and the kit's own tt Liberty, interpolated between its table
points because its loads differ from cell to cell. You will find the kit's
tables faster than its cells simulate with the current models, mostly on the
rising edges.

The energy of an input is the supply energy of one rising and one falling
output edge, less the leakage over both windows and the load's
CV\ :sup:`2`, taken as the largest over the side states. Compare energies as
rise plus fall. The ep12 Liberty books all of the load's CV\ :sup:`2` on the
rising edge, while the kit's splits it half and half
(``switching_power_split_model``), so its fall_power is negative and either
edge alone differs from ours. The kit's input pins also carry tables of their
own for edges that leave the output still, which the kit table column leaves
out.

A flip-flop needs no entry in ``PARTNERS``. Its kit cell is the one whose ff
group has the same next_state, clocked_on, clear and preset functions, with
the same pin names and the same drive suffix, so ep12_dfbbp_1 is paired with
sky130_fd_sc_hd__dfbbp_1 and ep12_sdfbbp_1 with sky130_fd_sc_hd__sdfbbp_1.
Its page reads both Liberty files at the datasheet point. Clock to output and
the preset and clear delays are read at 53 ps and 3.6 fF, setup, hold,
recovery and removal at 53 ps on both the constrained pin and the clock, and
pulse widths and the clock pin's rise plus fall energy at 53 ps. Where a
figure has more than one group (the clock energy with D held low and high),
the page gives the greater. The kit's constraint tables have points at 10,
500 and 1500 ps only, so its constraints at 53 ps are interpolated across a
wide step.

A flip-flop's page has four columns: its Liberty, a clock bench on it and on
the kit's cell, and the kit's Liberty. The clock bench is one ngspice transient
of 22 ns on each extracted netlist with 53 ps ramps and 3.6 fF on every output.
A clear held through the operating point and a first clock pulse store 0. Two
captures, of 1 and then of 0, give clock to output, and two clock pulses with D
held at the stored value give the supply energy of a rising and a falling clock
edge. The bench sets its state through the cell's own pins, so it runs
unchanged on the kit's cell. ``python -m epstick.datasheet ep12_dfbbp_1`` takes
about 7 s.

Four figures guard what sign-off does not simulate again. Any one failing
stops ``make datasheets``, unless it has a row ``epstick:datasheet:KEY`` in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Reference
     - Bound
   * - Bench delay on every kit cell, and clock to output of every kit
       flip-flop on the clock bench
     - the kit's tt Liberty at the same point, rise and fall not exchanged
     - 0.75 to 4/3
   * - Clock to output and clock energy in the Liberty of every ep12
       flip-flop
     - the clock bench on its own extracted netlist
     - 0.9 to 1.1
   * - Input capacitance of ep12_inv_1
     - gate oxide over its channels, eps_ox / tox W L with the kit's tox of the
       1.8 V devices
     - 1.0 to 1.5
   * - Energy of ep12_inv_1
     - V\ :sup:`2` times the junction charge per volt of the output's drains,
       the extracted wires from Y to the rails and wells, and twice the
       gate-drain overlap and the A to Y wire
     - 0.9 to 1.6

The hand energy leaves out short-circuit current and the channel charge that
reaches the output, and both add to the bench. The junction and overlap
figures are the kit's tt model parameters, which are the same in every bin.
In the run of ``python -m epstick.datasheet`` at commit 1470205 on the build of
its Liberty and extracted netlists, ep12_inv_1 drew 6.14 fJ against 5.53 fJ by
hand.

The bound on a flip-flop's own Liberty is tight because the clock bench uses
the same netlist, models, thresholds and ramps as the characteriser, and
differs only in how the state is stored and in its windows. In the run of
``python -m epstick.datasheet ep12_dfbbp_1`` at commit 800318f, the four
clock-to-output delays of ep12_dfbbp_1 on the bench agreed with its Liberty
within 0.1 ps, and the bench drew 54.62 fJ of clock energy against 53.72 fJ
in the Liberty. On sky130_fd_sc_hd__dfbbp_1 the bench gave 1% to 7% more
delay than the kit's table, and 42.61 fJ of clock energy against the table's
49.94 fJ. The kit's clock energy is shown but not held to a bound, as for the
logic cells.

The constraints and the preset and clear delays on a flip-flop's page are
read from the Liberty files alone. Sign-off's arcs check simulates each
constraint of the ep12 Liberty again at one grid point, where the cell must
work at the table's value and be disturbed 30% short of it, but nothing
simulates them at 53 ps, and the kit's constraints are not simulated at all.
Note that the schematic bench of ``make bench-dfbbp`` gives 212 ps and 226 ps
from CLK to Q, less than half the extracted figures, so it cannot stand in for
the clock bench.

Planted faults
--------------

Two deliberate bugs stand in ``tests/faults/``. ``signoff run`` applies each to
a copy of the project, runs its build, and expects the named check to fail.

.. list-table::
   :header-rows: 1

   * - Patch
     - Bug
     - Build
     - Must fail
   * - ``drop_continuation_plus.patch``
     - the schematic writer drops the ``+`` of continuation lines
     - none
     - ``make test-netlist``, on the wrapped ``X0`` case
   * - ``swap_source_drain.patch``
     - the stick step writes the source net of the A1 pull-up of
       ep12_a21oi_1 on its drain side as well
     - ``make layout``
     - lvs

``make layout`` stops after the LEF and never runs ``signoff extract``, which
exits non-zero on a layout that does not match its schematic. A test applies
the swap to a copy and checks that its layout build completes.

Cells with no logic stand on a bench of their own in ``benches/``, named in
``signoff/ep12.toml`` with the reason that they have no logic. The rows that
bind those benches, and their reasons, are in ``doc/spec.rst``.

Sign-off
--------

``make check`` rebuilds every view, builds the larger cases, runs the tests
on that build and runs ``signoff run signoff/ep12.toml``. pytest runs one
worker for each core that the process may use (``os.sched_getaffinity``, so a
run under ``taskset`` takes its own share), with each test file on one worker
and each worker in a temporary folder of its own. The tests read the library
and the larger cases from the build (``EPSTICK_BUILT`` and ``EPSTICK_CASES``),
so no flip-flop is searched or built again; run alone, ``make test`` builds
them once in each worker that needs them. ``tests/test_no_worse.py`` holds
every logic cell and larger case to its width, breaks and met1 use at 0f64306
(``tests/cases/layout_before.toml``): a cell may come out different, but never
wider, with more breaks, or with met1 where it had li1 alone. Only a last line of SIGNOFF PASS is signed off. Whatever
is not met yet has a row in ``signoff/pending``, keyed ``ep12:CHECK:ITEM`` for
an item of a sign-off check and ``epstick:WHAT:ITEM`` for the project's own.
