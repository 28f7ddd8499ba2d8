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
       than the kit's cell.

The kit's figures come from the same deck, which places sky130_fd_sc_hd__decap_4
beside ep12_decap_4, on the netlist that ``signoff extract`` writes for the kit
cell. A run of ``signoff sim signoff/ep12.toml decap4`` on this release gave
the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - ep12_decap_4
     - sky130_fd_sc_hd__decap_4
     - Ratio
   * - tt_025C_1v80
     - 20.11 fF, 8.7e-17 W
     - 13.36 fF, 4.7e-18 W
     - 1.50 in capacitance
   * - ss_100C_1v60
     - 19.76 fF, 7.8e-17 W
     - 13.15 fF, 4.4e-17 W
     - 1.50 in capacitance

The leakage row is not met, and it cannot be met by this bench. The kit's fet
models carry no gate current (igcmod and igbmod are 0), and every junction of a
decap sits at zero bias, so both cells draw about 1e-17 W, which is the rounding
residue of the operating point. The ratio of two such residues read 12.4 at tt
and 1.16 at ss. The row stays in ``signoff/pending`` with that reason.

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
