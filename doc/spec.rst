Specification of the cells with no logic
=========================================

Cells with no logic have no arcs for sign-off to simulate. A stated bench in
``benches/`` stands in for them, and the rows below bind it at every corner of
the release (tt_025C_1v80 and ss_100C_1v60) on the netlists that ``signoff
extract`` writes. ``signoff run`` and ``signoff sim signoff/ep12.toml BENCH``
run the benches.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - Reason
   * - tap_no_current
     - ``tap.supply_fa``, the supply current of ep12_tap
     - at most 1 fA
     - The tap holds no device, so nothing may flow between VDD and VSS.
       1 fA is a thousandth of the smallest leakage of ep12_inv_1.
   * - fill_1_no_current
     - ``fill_1.supply_fa``, the supply current of ep12_fill_1
     - at most 1 fA
     - The same for the filler.
   * - decap4_capacitance
     - ``decap4.cap_ratio``, the capacitance between VDD and VSS of
       ep12_decap_4 over that of sky130_fd_sc_hd__decap_4
     - at least 1
     - A four-site decap must hold at least the charge of the kit's. Both
       cells are measured in the same deck, by the imaginary part of the
       supply current at 10 MHz.
   * - decap4_leakage_per_ff
     - ``decap4.leak_per_ff_ratio``, leakage per femtofarad of ep12_decap_4
       over that of sky130_fd_sc_hd__decap_4
     - at most 1
     - The extra capacitance must not cost more leakage for each femtofarad
       than the kit's cell. Leakage under 1 fW counts as 1 fW, because the
       operating point resolves no less (see below).

The kit's figures come from the same deck, which places sky130_fd_sc_hd__decap_4
beside ep12_decap_4, on the netlist that ``signoff extract`` writes for the kit
cell. A run of ``signoff sim signoff/ep12.toml decap4`` on this release gave
the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - ep12_decap_4
     - sky130_fd_sc_hd__decap_4
     - Ratios
   * - tt_025C_1v80
     - 20.29 fF, under 1 fW
     - 13.36 fF, under 1 fW
     - 1.52 in capacitance, 0.66 in leakage per fF
   * - ss_100C_1v60
     - 19.94 fF, under 1 fW
     - 13.15 fF, under 1 fW
     - 1.52 in capacitance, 0.66 in leakage per fF

The kit's fet models carry no gate current (igcmod and igbmod are 0), and every
junction of a decap sits at zero bias, so neither cell draws a leakage that the
operating point can resolve: the bench reads values between -1e-17 and 9e-17 W,
which are rounding residue. The bench therefore counts any leakage under 1 fW
as 1 fW for both cells, and the leakage row then compares capacitance at that
floor. It cannot tell which cell leaks less below 1 fW.

Choice of the decap's gate
--------------------------

Each row of ep12_decap_4 holds one gate: an nfet_01v8 with its gate on VDD over
diffusion on VSS, and a pfet_01v8_hvt with its gate on VSS over diffusion on VDD.
The widths fill the rows (1.00 and 1.24 um). The gate is as long as four sites
allow with a contact at each end, 1.05 um, because the channel area is what
holds the charge and the contacts at the ends cost the same at any length.
Gate leakage does not shorten it, since the kit's models carry none. The gate
pads sit beside the contact column of the opposite rail, so that the nfet's gate
reaches VDD through the left pfet contacts and the pfet's gate reaches VSS
through the right nfet contacts without crossing.
