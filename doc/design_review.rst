Design review
=============

The plan of epstick was reviewed once, before any design work began. Three
reviewers saw only the requirements and the plan, and each looked for one kind
of failure: in normal operation, at limits and on errors, and against the time
budgets. The table gives each finding with the case that fails, the fix now in
the plan and the test or run that covers it. Coordinates are in um from the
bottom of the row, where the VSS rail is centred on y = 0.

Where a covering test does not exist yet, the last column names the part of the
library it waits for. You will find each such item in ``signoff/pending`` under
the key given there, and CI prints that list at the end of every run.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 3 14 24 6 24 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Only one poly-contact track in the gate channel was legal.
     - On the 2.21 track a contact ended 0.13 from p diffusion starting at
       2.425, where Magic asks 0.19 (licon.14) and 0.235 (licon.9 with
       psdm.5a). On the 1.87 track it ended 0.085 below psdm at 2.04, against
       0.11 (licon.9). Two pads on one track at the 0.43 gate pitch were 0.16
       apart, against 0.21 (poly.2). All three were reproduced with Magic's
       full DRC on a drawn slice.
     - high
     - The nwell and implant edge is at y = 2.405 and the p diffusion runs
       from 2.585 to 3.825, so a p finger is at most 1.24 um wide. Poly
       contacts sit on the 1.53 and 2.21 tracks only and alternate between
       neighbouring gates. The compaction keeps the pad spacing.
       ``epstick.template`` checks the contact clearances of both tracks on
       every build.
     - The slice ``tests/cases/slices/ep12_slice.py``, with contacts on both
       tracks and a cut column, runs clean under Magic's full DRC between two
       taps in both pad phases (``tests/test_layout.py``). ``signoff`` drc
       passes on ep12_tie and ep12_a21oi_1.
   * - 2
     - A cut column had no legal pair of contact tracks.
     - A column whose p and n gates differ needs two contacts in the channel.
       On adjacent tracks the two pads were 0.07 apart. The plan gave the tie
       as the example.
     - high
     - A cut column contacts its n half on 1.53 and its p half on 2.21, which
       is legal after fix 1. The tie as drawn uses a p-only column instead, and
       the layout code must handle both kinds.
     - The same slice covers the cut column. ``signoff`` drc and lvs pass on
       ep12_tie, whose LO pull-up column holds a p finger only.
   * - 3
     - ep12_tap cannot have four ports.
     - The ntap joins VPB to VDD and the ptap joins VNB to VSS. The layout then
       has two nets with four labels, while a four-port schematic has four
       nets.
     - high
     - ep12_tap has only VDD and VSS in every view, like the kit's
       tapvpwrvgnd_1.
     - Covered now: ``signoff`` lvs (two ports match) and lef (two pins) pass
       on ep12_tap. Note that sign-off judges the tap's ties to the wells only
       in routed, which waits for the block.
   * - 4
     - The rebuilt check compared nothing.
     - Every stage wrote straight into the committed folders, so ``make
       check`` overwrote them before ``signoff run`` and a stale view passed.
     - high
     - Stages write under ``build/`` only, and ``make views`` copies the
       views into the committed folders. Each ``[[rebuilt]]`` entry pairs a
       committed glob with its build glob.
     - Covered in part: ``signoff`` rebuilt has entries for the schematic,
       sticks, LEF, Verilog and the breaks report. The Liberty entry waits
       for ``epstick.characterize`` (pending as ``epstick:view:liberty``).
   * - 5
     - Characterisation did not fit its time budget.
     - Loading the combined models takes one ngspice process 8.6 s at tt and
       10 s at ss. One process per table point comes to about 1,078 runs and
       84 minutes on two cores, before the kit cells for the datasheets.
     - high
     - One process per cell and corner holds every arc and table point (49
       points in one deck ran in about 20 s). The continuous model files are
       included directly, as sign-off's own decks do, which loads in 0.4 s
       instead of 7 to 9 s. The kit-cell benches have a budget of their own.
     - Covered now: one ngspice process per cell and corner with the
       continuous model files included directly; ``make check`` prints the
       time of each step. No step compares its time with the budget table.
   * - 6
     - The routed block would not contain every row cell.
     - The filler placer only ever places the first of two 4-site masters
       (ep12_decap_4, ep12_fill_4). ORFS removes a chain that reaches no port.
       Sign-off only notes a missing cell that has no devices.
     - high
     - A fixed instance is placed for each physical-only cell that the filler
       list leaves out. Any logic cell that ABC leaves out goes into a
       structural chain that drives a real output.
     - Covered for the cells built so far: ``epstick.blockcheck`` fails
       unless every library cell has an instance in the final DEF, and
       ``signoff`` routed passes. The cells not built yet are pending.
   * - 7
     - The swap fault would count as no catch.
     - The only named build, ``make``, runs ``signoff extract``, which exits
       with 1 on a layout that does not match its schematic. Swapping the B1
       finger instead of A1 makes the cell unroutable on li1 and stops the
       build.
     - high
     - The fault builds with ``make layout``, which stops after the LEF. The
       patch swaps the A1 p finger of ep12_a21oi_1, which still routes.
     - Covered now: ``signoff`` faults catches the patch in lvs, and
       ``tests/test_faults.py`` checks that the patched layout build
       completes.
   * - 8
     - A break-count miss could stop every sign-off run.
     - A pending row ``ep12:breaks:CELL`` names no check of the
       configuration, so ``signoff run`` stops with an error before any check.
       With six logic cells, a single miss falls below the 90% that the
       specification asks.
     - medium
     - Misses are kept under the project's keys ``epstick:breaks:CELL`` and
       ``epstick:breaks:share``. The tie's cut column is counted the same way
       by ``epstick.order`` and ``epstick.breaks``.
     - Covered now: ``tests/test_breaks.py`` checks that every miss has a
       pending row and that no row names a cell at the least. No logic cell
       built so far is a miss.
   * - 9
     - Track numbers were typed outside the template.
     - ``flow/platform/make_tracks.tcl`` held 0.34 and 0.17 by hand, so a
       pitch change in the template moved the pins but not the router's
       tracks.
     - medium
     - ``epstick.platform`` writes the track file, the site LEF and the
       followpin width and pitch from ``epstick.template`` into
       ``build/platform/ep12/``.
     - Covered now: a unit test changes the track pitch in a copy of the
       template and reads back the written track file, site LEF and
       followpin pitch.
   * - 10
     - The Magic-view XOR failed on every cell.
     - Magic regenerates nsdm, psdm, npc and hvtp. On the kit's a21oi_1 these
       layers differ by 0.17 to 0.82 um2 after a round trip.
     - medium
     - The XOR covers only nwell, diff, tap, poly, licon, li1, mcon, met1 and
       areaid.standardc. Magic's full DRC is run on the Magic-written GDS
       instead.
     - Covered now: for every cell built, the Magic-view test writes the .mag
       back to GDS, compares it by XOR on those layers and runs Magic's full
       DRC on the Magic-written GDS placed between two ep12_tap cells.
   * - 11
     - The block could not be mapped on the central cells.
     - Found while finding 6 was checked. Yosys ``abc -liberty`` on a library
       whose logic cells are an inverter and an a21oi stops with "Library with
       only 2 cell classes cannot be used". A two-cell Liberty reproduces it.
     - high
     - Until ep12_nand2_1 and ep12_nor2_1 exist, the block is mapped with
       ``abc -g cmos2`` and a techmap onto ep12_inv_1 and ep12_a21oi_1. NAND2
       is an a21oi with B1 tied low by ep12_tie, and NOR2 is an a21oi with A1
       and A2 joined. The mapped netlist goes to the flow as
       SYNTH_NETLIST_FILES.
     - Covered, then outgrown: the techmap mapped the block until
       ep12_nand2_1 and ep12_nor2_1 existed. ``block/synth.ys`` now maps with
       ``abc -liberty``, and ``signoff`` routed passes on the block.

The review did not look at the time of the sign-off run on two cores, the ORFS
time, the side-state choice for the arcs of a21oi, VPB and VNB labels in the
GDS, a full li1 route of a21oi, LEF antenna areas or the fallback install of
hdl21. The issues that build each of these parts must cover them.

Found in the first cells
------------------------

These faults of the plan showed up when the cells went through sign-off, the
router and the flow. Each is fixed in the cells, the flow and the user guide.

.. list-table:: Findings from building the first cells
   :header-rows: 1
   :widths: 3 14 24 6 24 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A filler with rails and wells only breaks the implant bands.
     - With ep12_fill_1 between two inverters and an inverter in the flipped
       row below, two nsdm regions meet at one corner. Signoff's abutment
       check reported nsdm.1 and nsdm.2, and psdm.1 and psdm.2 where the tap's
       implants met its neighbours' at y = 2.405.
     - high
     - Every row cell but the tap draws nsdm, psdm and hvtp across its width.
       The tap's psdm ends 0.38 um below the nwell edge and its nsdm starts
       0.38 um above it.
     - ``signoff`` abutment and drc on all four cells.
   * - 13
     - Poly-contact li1 drawn along the gate closes the channel.
     - li1 of 0.17 by 0.33 um over each poly contact leaves 0.09 um to a wire
       on 1.19, 1.87 or 2.55, so no net can cross between the rows inside the
       gate array. No zero-break order of ep12_a21oi_1 routed.
     - high
     - The li1 of a poly contact takes its li.5 enclosure across the gate
       (0.33 by 0.17 um). Neighbouring columns whose pads share a track are
       placed 0.50 um apart for li.3.
     - The cut-column slice under Magic's full DRC, and every cell's
       ``signoff`` drc.

   * - 14
     - The router joined only the first two terminals of a net.
     - A terminal counted as joined once it was drawn, so the third terminal
       of a net was never wired. Signoff's lvs found nine nets in ep12_buf_2
       against seven in its schematic.
     - high
     - A terminal joins the tree only by touching a shape of it, and a net
       that fails is routed first on the next try.
     - ``tests/test_route.py`` (a three-way net), and ``signoff`` lvs on
       every cell.
   * - 15
     - A folded output stage could not cross the channel.
     - With a pad on each finger of ep12_buf_2, the output's li1 had to pass
       between pads of one net while that net joined them on li1. No
       zero-break order routed, and the best one took seven sites.
     - high
     - Neighbouring columns on one gate net are joined by a poly bar and
       share one contact, and an order may also be tried with one licon a
       contact, which frees the tracks near the channel.
     - ``signoff`` drc, lvs and the area goal on ep12_buf_2 (four sites).
   * - 16
     - The flow cannot run without a buffer.
     - OpenROAD's repair_design, timing-driven placement and CTS stop with
       "no buffers found" when the library holds none, so the block could
       not be routed on the central cells alone.
     - high
     - ep12_buf_2 was built with the block and serves as the flow's buffer
       and clock buffer.
     - ``signoff`` routed.
   * - 17
     - A four-input AOI could not be routed on li1.
     - No order of ep12_a22oi_1 tried routed on li1 alone (the error named
       its inner pull-up net), and ep12_o22ai_1 failed the same way on its
       output Y.
     - high
     - The router may use met1 on the horizontal tracks between the rails
       where li1 alone fails, with an mcon and its met1.4 and met1.5 pad at
       each change of layer. The cells of the library stay on li1.
     - ``signoff`` drc, lvs and lef on both cases (five sites each) through
       ``tests/cases/larger/cases.toml``, the met1 obstruction test in
       ``tests/test_larger.py``, and ``tests/test_layers.py`` for the library.
   * - 18
     - Two transmission gates side by side close the channel.
     - A cut column has a pad on both contact tracks. In ep12_tgmux2_1 the
       best orders put the output between two such columns, whose pads are
       0.17 um apart, so no li1 can cross the channel there, and met1 runs
       only along the tracks. In a run allowed 600 attempts, the cell routed
       on its 17th order, seven sites wide, at attempt 270.
     - medium
     - The layout may join the rows at a through contact, where one signal
       net sits at the same place in both rows, with a straight li1 strip
       in a slot widened to clear both neighbours' pads (finding 19).
     - ``make cases`` (ep12_tgmux2_1 and ep12_tgxor2_1 through ``signoff``
       drc, lvs and lef) and ``tests/test_corridors.py``.
   * - 19
     - A net without a gate of its own cannot cross the two pad tracks.
     - Pads alternate between the 1.53 and 2.21 tracks at 0.43 um gate
       pitch, so a li1 wire in a slot lies 0.21 um from both neighbouring
       gates and meets a pad on one of the tracks. ep12_dfbbp_1 has five
       such nets (D, mf, sf, Q and Q_N). Its first build paired p and n
       fingers freely, took 27 columns, and failed all 128 routing attempts
       in 23 minutes.
     - high
     - The order search pairs a transmission gate's p and n fingers in one
       column and looks for the fewest columns within the least breaks. The
       layout widens through slots so that a straight strip joins the rows,
       and a negotiated router routes every net at once. The flip-flop
       routes on its first order, in 26 sites.
     - ``signoff`` drc, abutment, lvs, lef, original and pex on
       ep12_dfbbp_1, the locked area goal, ``tests/test_negotiate.py`` and
       ``tests/test_corridors.py``.
   * - 20
     - A pin under the cell's own met1 cannot be reached by the block's
       router.
     - The first clocked block stopped in global routing with DRT-0073 (no
       access point for CLK of two ep12_dfbbp_1 instances). The negotiated
       router had run the clkn wire along the 1.53 track over CLK's li1,
       and the pin check looked only for an li1 track crossing.
     - high
     - Negotiated routing prices met1 over a port's li1 at 2.0 um of wire,
       the pin step takes a crossing with room for a 0.32 um met1 pad clear
       of the cell's met1 where the net reaches one, and ``make pins``
       checks that room on the LEF.
     - ``tests/test_pins.py`` (an obstruction 0.14 and 0.135 um from the
       pad), ``tests/test_route.py``, and the block flow, which routes.

Second review
-------------

A second review of the plan was filed as an issue, with cases found by reading
the plan. Its first case changed the plan of the proving block and is given
here in the same columns.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 3 14 24 6 24 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Nothing checks that the routed block computes its specified function.
     - ABC may leave ep12_nor2_1 out, so it goes into the hand-written chain
       that drives version[0]. A wrong chain (an extra inverter gives version
       = 00 instead of 01), swapped operands of ``greater`` or a wrong techmap
       all pass LVS, DRC and the instance test, so a wrong block could reach
       SIGNOFF PASS.
     - high
     - ``make check`` simulates the final netlist with the ep12 Verilog models
       over all 65,536 pairs of a and b. Every output is compared with values
       computed apart from the RTL (parity of a, a == b, a > b unsigned,
       version = 01), and any difference or unknown value fails the run.
     - Covered now: ``make check`` runs ``epstick.blockcheck`` on the final
       netlist, and its tests keep a block with swapped operands, a wrong
       version and an undriven output.

Review of the second release
----------------------------

The section on the second release was reviewed once before any of it was
built, by one reviewer who saw only the requirements and the plan. Two probes
were run for it: the kit's 40-device dfbbp_1 schematic in a 12-step ngspice
control loop of 7 ns transients (5.5 s at tt and 5.0 s at ss on one core), and
an Icarus run of an edge-triggered set and reset model. Each finding is fixed
in the plan. None of the parts it covers is built yet, so the last column names
the test or run that must cover it, and the pending list holds the cells.

.. list-table:: Findings of the review of the second release
   :header-rows: 1
   :widths: 3 14 24 6 24 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The ep9 template could not meet its area goals.
     - A cut column needs its two pads 0.54 um apart, so two contact tracks
       on the 0.37 um grid are two pitches apart. The only such pair that
       leaves the n diffusion 0.42 um (1.295 and 2.035) leaves a p finger of
       0.685 um. Every 1.00 um pull-up would then fold in two, and nand2_1
       would take five sites against the kit's three.
     - high
     - ep9 has one contact track (1.665), which gives fingers of up to
       1.155 um (n) and 1.055 um (p). A cut column is drawn in ep9 as two
       one-row columns, and the layout stage takes that choice from the
       template.
     - ``signoff`` goals on ep9 against the locked widths of the sky130hs
       cells, and a template test that every _1 device of the library is one
       finger in ep9 (``epstick:next:retarget_3v33`` until ep9 is built).
   * - S2
     - Flip-flop characterisation was several times over its budget.
     - Twelve bisection steps at every point of 3 by 3 setup, hold, recovery
       and removal tables give 1,059 transients for dfbbp and 1,923 for
       sdfbbp at one corner. At about 0.4 s each that is 7 and 13 minutes
       against 4, and CI would take about 86 minutes.
     - high
     - Each point starts from its neighbour's result, so seven steps over
       64 ps either side reach 1 ps. Transients of about 3 ns start from a
       stored initial state, and the longest decks run first. The budget is
       24 minutes for both libraries.
     - The characteriser's printed count of transients and time of every deck
       in the CI log, and a benchmark of one flip-flop deck at ss
       (``epstick:next:dfbbp`` until the flip-flop is built).
   * - S3
     - The Verilog flip-flop model missed the release of one of two asserted
       inputs.
     - With SET_B and RESET_B both low, raising RESET_B while SET_B stays low
       leaves an edge-triggered model at Q = 0 (Icarus probe), where the
       circuit and Liberty's preset give 1. Q_N written as !Q cannot show
       clear_preset_var2.
     - medium
     - A user-defined primitive with level-sensitive set and clear and a
       separate state for Q_N, as in the kit.
     - A test of both release orders against the transistor netlist, and
       ``signoff`` logic (``epstick:next:dfbbp`` until the flip-flop is
       built).
   * - S4
     - ``scan_replace`` would convert the output registers too.
     - OpenROAD's ``scan_replace`` takes no arguments and replaces every
       flip-flop that has a scan equivalent, so all 19 registers would become
       ep12_sdfbbp_1 and the block would hold no ep12_dfbbp_1. ORFS has no
       DFT step.
     - medium
     - ``set_dont_touch`` on the output registers before ``scan_replace``, or
       scan cells mapped by the synthesis script, in a DFT step of the
       project's own flow.
     - The every-cell test, counting each flip-flop master, and ``signoff``
       routed (``epstick:next:sdfbbp`` until the scan cell is built).

Review of the third release
---------------------------

The section on the third release was reviewed once before any of it was built,
by one reviewer who saw only the requirements and the plan. Two probes were
run for it: a full search of finger orders for a21oi_2 (720 orders by 64
flips), and ``signoff extract`` on 21 kit cells on one core. Each finding is
fixed in the plan. The last column names the test or run that covers it, or
the issue that builds the part it covers.

.. list-table:: Findings of the review of the third release
   :header-rows: 1
   :widths: 3 14 24 6 24 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - gcd could not pass its block sign-off.
     - ORFS's SDC has a 1.1 ns clock that ep12 misses by 3.33 ns and sky130hd
       by 1.53 ns, and it sets no derates, driver or load. Block sign-off asks
       for no negative slack, 5% early and late derates and a fast corner
       with minimum RC, while CI characterised tt and ss only.
     - high
     - A project SDC for gcd under ``flow/`` with a period that both
       libraries meet, derates, a driver and a load. ORFS's SDC is kept for
       the comparison alone (1.1 ns on sky130hd, 1.4 ns on sky130hs). ep12 is
       characterised at ff in CI, and gcd on ep9 runs outside CI.
     - ``signoff run signoff/gcd_ep12.toml`` in CI and the comparison table of
       ``make compare-gcd``, built in issue 30, with the ff characterisation
       in CI (issue 26 made the decks fast enough for it and left ff out of
       CI).
   * - T2
     - Fingers held to neighbouring columns cost a21oi_2 its width.
     - With two fingers a device, the n row's pairs A1 (Y, n1), A2 (n1, VSS)
       and B1 (Y, VSS) have no net common to all three as outer ends, so an
       unbroken row is impossible. The full search finds 1 break with
       neighbouring fingers and 0 with free ones, and the cell takes 8 sites
       against the kit's 7.
     - high
     - The fingers of a folded device may stand apart in their row, in
       ``epstick.order`` and in the independent counter of
       ``epstick.breaks`` alike.
     - The larger case ``tests/cases/larger/ep12_a21oi_2.py``, built at 0
       breaks and 7 sites (8 sites and 1 break at 0f64306), with ``signoff``
       drc, lvs and lef through ``tests/cases/larger/cases.toml``, and
       ``tests/test_order.py::test_folded_fingers_stand_apart_in_a21oi_2``.
   * - T3
     - The split order search either never splits or loses the proof.
     - Counted with VDD and VSS, every static stage touches both, so no cell
       splits. Without them, buf_2's output stage has two exact orders (X VDD
       X and VDD X VDD), and the first joined to the input stage breaks both
       rows, 1 break against a least of 0.
     - medium
     - The rails are left out of the split. Each part is solved once for each
       choice of its end nets in each row, and a join search counts a break
       wherever adjoining ends differ. Built, this was not enough: a join
       never shares a column between two parts, and neither flip-flop routes
       on a joined order (none of ep12_sdfbbp_1's first six did, even with
       40 rounds), so the whole search's orders at the joined count rank
       first.
     - ``tests/test_order.py::test_buf_2_splits_and_keeps_no_break``, the
       independent break check on every cell (``make cells``) and case
       (``tests/test_breaks.py``), and the no-worse table of
       ``tests/test_no_worse.py``.
   * - T4
     - Nothing in the plan brought a flip-flop deck to 60 s.
     - About 1,000 of ep12_sdfbbp_1's 1,200 transients are bisection steps
       (756 setup and hold, 252 recovery and removal), at 0.13 s at tt and
       0.18 s at ss. Copies for each load help only the delay tables, and the
       models are already loaded once a process.
     - medium
     - Several copies at different offsets in one transient, and step control
       measured on the ss deck first. If the best method stays above 60 s,
       the budget takes the measured figure from the margin and the figure is
       listed.
     - The characteriser's printed deck times in CI and the throughput table,
       in issue 26.
   * - T5
     - Two budget lines disagreed with the plan's own figures.
     - ``signoff extract`` takes about 2 s a cell on one core, so about 120
       cells need 130 s on two cores against a line of 1 minute. The
       characterisation line counted 37 cells where the lists gave 38, 18.7
       minutes against 18.
     - medium
     - The library trimmed to the 19 cells that ABC and the clock tree reach
       for most (33 a library), extract given 3 minutes, and characterisation
       recomputed for five library corners (17.5 minutes).
     - The step times that ``.ci/run`` prints, against the budget table, in
       issues 26, 28 and 29.
