Design review
=============

These are the findings of the plan's design review (DR-1 to DR-9), each with the case that
fails, its severity, what we did about it, and the test or run that covers it. Pending means
the part it concerns is not built yet, and such findings stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The layer map holds only the metal stack, so no drawing layer had a number.
     - blocks
     - ``hfo template`` reads the drawing layers from the kit's KLayout layer properties by
       name and checks each against the shapes of sg13g2_inv_1, sg13g2_inv_4 and
       sg13g2_buf_8.
     - ``tests/template.rs``: a .lyp without Activ.drawing fails, a garbled one fails, and
       the real kit passes.
   * - DR-2
     - sg13g2_buf_8's pSD overhang (160 nm, 240 nm at the tie) differs from the inverters'
       70 nm, which stopped the reader.
     - blocks
     - The overhang is recorded per cell and the template takes the smallest; every other
       row fact must agree.
     - ``tests/template.rs``: the real kit reports the three overhangs; a copy with
       sg13g2_inv_4's NWell top moved fails.
   * - DR-3
     - Keeping half of every spacing inside the cell broke NW.b, pSD.b and Act.b against kit
       cells and cost two sites.
     - blocks
     - Wells, pSD, ties and rails are drawn past or up to the sides as the kit draws them;
       only device Activ, poly and signal Metal1 keep an inset.
     - signoff abutment with kit cells, and the goal hfo_inv_3.area_um2 (9.072 um2, met).
   * - DR-4
     - The block used all eleven cells, so it could not be built while only some were drawn.
     - blocks
     - The block's netlist is to be generated from the drawn cells of ``cells/plan.toml``.
     - pending (plan:part:block_wldec).
   * - DR-5
     - Word-line length and layer were left to placement and routing.
     - breaks a requirement
     - Line drivers placed FIRM on the bottom row and a DEF check of length on Metal2.
     - pending (plan:part:block_wldec).
   * - DR-6
     - Rounding the bound up put every cell one site above its own width.
     - breaks a requirement
     - The bound is the best bound divided by the width weight, rounded down.
     - ``src/decode.rs`` tests: 5W + 37 and 5W both give 5; a bound above the drawn width
       fails.
   * - DR-7
     - On the contacted pitch Gat_b may hold no gap, so the no_poly_spacing fault may change
       nothing; the model also applied Gat_b only between different nets.
     - breaks a requirement
     - Gat_b is applied between every pair of neighbouring stripes; ``hfo draw`` reports the
       smallest poly gap and the rule that holds it.
     - The single-stage cells' smallest gap is 380 nm, held by the contacted pitch, and
       hfo_clkbuf_6's is 180 nm, held by Gat_b between its two spines. The fault is caught:
       without Gat_b the solver puts hfo_buf_6's spines 110 nm apart and signoff drc fails.
   * - DR-8
     - Fault copies rebuilt the whole characterisation, pushing CI past its hour.
     - breaks a requirement
     - The no_poly_spacing copy rebuilds only the crate, models, solves and drawings (cargo's
       output lives under ``build/`` so the copy keeps the compiled dependencies).
       Characterisation is not built yet.
     - ``make test`` timed on two cores for each issue that adds a flow step.
   * - DR-9
     - Pins were sized on a 0.48 um Metal2 grid, while the router uses 0.42 um from x = 0.
     - costs a budget
     - The model holds two tracks with via enclosure on A and on the output at each of the
       seven site phases, with tracks read from ``make_tracks.tcl``.
     - ``hfo pins`` on every drawn LEF in ``make test``, with its own tests in
       ``tests/pins.rs``; signoff routed is pending.

Second review
-------------

A second reading of the plan and the specification raised one case, which holds for the plan.

The kit variant of the demonstrator block replaced each of our cells with the kit cell at
drive 1 and left sizing to repair_design, which mends slew, capacitance and fanout but does
not size for speed. A word line driven by hfo_inv_12 would be driven by sg13g2_inv_1 and stay
so, and the block's comparison would show the sizing, not the cells. The block is not built
yet. When it is, the kit variant is to be built twice from the kit neighbours of the cells
table, once with the lower and once with the higher drive (sg13g2_inv_4 for the skewed
inverters), with dont_touch as in the ``hfo`` variant. The case stands in
``signoff/pending`` as plan:case:kit_variant_drive.
