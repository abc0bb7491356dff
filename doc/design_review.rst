Design review
=============

These are the findings of the plan's design review, each with the case that fails, its
severity, what we did about it, and the test or run that covers it. DR-10 to DR-13 come from
the review of the plan's changes after the central cells, DR-14 to DR-18 from the review after
the central block, and DR-19 to DR-22 from the review of the library's use in an ordinary
design. Pending means the part it concerns is not built yet, and such findings stand in
``signoff/pending`` under the row named.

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
     - The block's netlist is generated from the drawn cells of ``cells/plan.toml``
       (``block/wldec/netlist.py``), and in the central stage the four central cells fill
       every role.
     - signoff routed on the central-stage block (every drawn cell used, DRC and LVS pass), and
       ``tests/test_wldec.py``: the four drawn cells give a netlist with exactly those four, a
       drawn hfo_clkbuf_3 goes in front of hfo_clkbuf_6, and a drawn cell with no role fails.
   * - DR-5
     - Word-line length and layer were left to placement and routing.
     - breaks a requirement
     - Line drivers placed FIRM on the bottom row under their Metal2 pins on the top edge,
       the die height set from the stated line, and a DEF check of length on Metal2.
     - The word-line check on all three routed variants (360.48 to 361.32 um against
       359.68 um), with tests of a DEF just short of the length, one a row over, one with a
       Metal4 segment, one with a word line missing, a jogged line of 363.84 um, a patch
       rectangle, a garbled and a missing DEF. The first kit_high run failed it on that jogged
       line, and a placement blockage over the drivers now keeps cells from under the lines.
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
     - The single-stage cells' smallest gap is 380 nm, held by the contacted pitch, and both
       buffers' is 180 nm, held by Gat_b between their two spines (``doc/reports/cells.txt``).
       The fault is caught: without Gat_b the solver brings the buffers' poly 35 nm apart and
       signoff drc fails.
   * - DR-8
     - Fault copies rebuilt the whole characterisation, pushing CI past its hour.
     - breaks a requirement
     - The no_poly_spacing copy rebuilds only the crate, models, solves and drawings (cargo's
       output lives under ``build/`` so the copy keeps the compiled dependencies).
       Characterisation is an ngspice step that prints raw crossings and window charges and a
       Rust reduction. Every writer leaves an unchanged file with its date, and make reruns
       ngspice only when a deck's text changes, so the energy_wrong_edge copy reduces the kept
       runs again and rewrites the typical Liberty without one characterisation run.
     - ``.ci/run`` on a clean clone with an empty HOME, on two cores (``taskset -c 0,1``):
       5 min 8 s at 6834b27 and 4 min 46 s at 14fe6d7, and 11 min 18 s at 441e636 and 11 min
       20 s at 3979ae8 with characterisation, the energy check, the inbetween bench and three
       fault copies, every run with the whole signoff run included.
   * - DR-9
     - Pins were sized on a 0.48 um Metal2 grid, while the router uses 0.42 um from x = 0.
     - costs a budget
     - The model holds two tracks with via enclosure on A and on the output at each of the
       seven site phases, with tracks read from ``make_tracks.tcl``.
     - ``hfo pins`` on every drawn LEF in ``make test``, with its own tests in
       ``tests/pins.rs``; signoff routed is pending.

   * - DR-10
     - The in-between rule compared the drives over the loads between the neighbours'
       crossover points, but in the kit's tables the larger drive is faster from the first
       load on, so there is no such range, and the verdict changed with the edges compared.
     - blocks
     - One point per cell: 15 fF per unit of drive and a 50 ps ramp. Our slower edge must be
       at most the smaller neighbour's slower edge, and our internal energy per toggle at most
       0.85 of the larger neighbour's. The locked limits hold both as rows of the bench
       ``inbetween``.
     - ``benches/inbetween.sp`` with its post script ``benches/inbetween_figures.py``, in
       signoff's spec rows at both corners. hfo_inv_3, hfo_buf_6 and hfo_clkbuf_6 pass all six
       of their rows, and the rows of undrawn cells stand in ``signoff/pending``.
       ``tests/test_inbetween.py`` holds each limit just passed on both sides, the slower edge
       in both orders, and missing or garbled output, and compares hfo_inv_3's delays and
       energy with the typical Liberty at the bench's point.
   * - DR-11
     - ORFS changes the netlist before late hooks (remove_buffers, repair_timing with unbuffer,
       sizeup and swap), so a kit variant lost stand-ins and EN stages, and hfo_inv_3 could be
       swapped for sg13g2_inv_4 on the same footprint.
     - breaks a requirement
     - Every variant keeps its cells with dont_touch set before floorplanning and lifted only
       around global_connect, and kit variants use the neighbour drives.
     - The post-route instance check on all three variants (23 instances with their cells in
       each, none inserted), with tests of a netlist missing an instance, one with hfo_inv_3
       swapped for sg13g2_inv_4 and an unreadable file. The pin-access report fails on any
       supply pin left without a net (none in any variant).
   * - DR-12
     - Next-release parts stand in ``signoff/pending`` and no release is cut while it holds a
       row, so this release cannot ship before them.
     - blocks the release
     - No row is exempted. Corners out to 125 C, clock inverters in larger drives and
       double-height drivers stand as plan:next: rows, and the first release carries them.
     - The pending list itself, and ``signoff run --release`` once it is empty.
   * - DR-13
     - Characterising the eight kit neighbours on full grids at both corners would add 5 to 7
       minutes and bring CI to 56 to 58 of its 60 minutes.
     - costs a budget
     - Kit neighbours are simulated only at the comparison points (the inbetween bench and
       the datasheet's three loads).
     - The kit neighbours are simulated only in the inbetween and energy-check benches. Their
       four devices alone took 8.1 s at typ_1p20V_25C and 11.1 s at slow_1p08V_25C on two cores
       (``taskset -c 2,3``), and the whole inbetween bench 28.6 and 24.1 s through ``signoff
       sim``, kit extraction included. The two-core ``.ci/run`` time stands under DR-8.

   * - DR-14
     - Every signoff configuration includes the locked limits file of its own name, and a file
       of kind cells cannot be included by one of kind models, so ``signoff/kitcells.toml`` and
       ``signoff/hfo_models.toml`` would fail their lock check in every run.
     - blocks
     - The locked ``kitcells.limits.toml`` (kind models, typ) and ``hfo_models.limits.toml``
       (kind models, typ and slow) are copied into ``signoff/`` by the lock's rsync command.
     - The lock item of ``signoff run signoff/hfo.toml`` in ``make test`` compares the copies.
       ``signoff/kitcells.toml`` and ``signoff/hfo_models.toml`` now include them, and ``make
       test`` runs both after ``signoff/hfo.toml`` (Characterisation, Calibration on the kit's
       cells and Sign-off).
   * - DR-15
     - Falling back to hfo_invhs_4 alone while a line's cell is not drawn leaves hfo_inv_6
       without a role when it is drawn before hfo_invls_4, because its line needs both. The
       netlist generator then stops.
     - blocks
     - Only the missing stage is to take its kit neighbour (sg13g2_inv_4 for a skewed cell),
       so every line keeps an odd number of inversions and every drawn cell is used.
     - Pending (``plan:part:line_drivers``). Today ``block/wldec/netlist.py`` gives every line
       hfo_invhs_4 alone and stops on a drawn cell without a role, which
       ``tests/test_wldec.py`` holds with hfo_inv_6.
   * - DR-16
     - RSC_IHPSG13_WLDRVX8 does not invert. Hung on a NAND4 output, which is high at rest, it
       holds all eight lines at VDD, and the access bench's check that the other lines stay
       below 10 % of VDD fails.
     - breaks the study's anchor
     - The anchor line is a stated kit inverter followed by WLDRVX8, and the inverter's delay,
       energy and input capacitance count in the anchor's figures.
     - Pending (``plan:study:anchor_wldrvx8``): the access bench with its word-line checks on
       the anchor line.
   * - DR-17
     - The plan offered a 1.2 um NMOS for hfo_invhs_4 from a 5.2 um PMOS table, but four PMOS
       fingers reach only 4.96 um, where the slow trip with 1.2 um is 0.530, exactly on the
       locked 0.53.
     - would fail a locked row
     - The sizing note states the 4.96 um limit and the slow trip for each NMOS width. The
       drawn cell has 0.60 um of NMOS, the only width that meets our own aim of 0.54 at both
       corners. The gain stage that takes the line's load off the weak device belongs to the
       line drivers, which are pending (``plan:part:line_drivers``).
     - The skew rows ``invhs_4_trip`` and ``invhs_4_skew`` at both corners in ``signoff run
       signoff/hfo.toml``, and the tables of ``doc/sizing_invhs_4.rst``.
   * - DR-18
     - The characterisation budget of 14 minutes was projected for a straight ramp and 7 by 7
       grids. Denser grids, the driver waveform's breakpoints and drive-12 netlists take
       ``.ci/run`` to about 57 of its 60 minutes at eleven cells.
     - costs a budget
     - The issue that brings the driver waveform and the denser grid times ``.ci/run`` on two
       cores at four cells and projects eleven. The limit run is the first saving if the
       projection passes 50 minutes.
     - The two-core ``.ci/run`` time in each closing note. The decks drive every input with
       the captured waveform (Characterisation, Input edge). Each point's largest time step now follows its input
       slew and its fastest output edge (Characterisation, Grid). The eight grid runs took
       488 s of ngspice time against 773 s with every step at 1 ps, and 2.2 times the 226 s of
       the earlier rule, which missed a 1 ps run by up to 7.8 times the 0.1 % bound. The
       limit run's settle now follows the slowest weak edge and holds four slower edges at
       every load, and its four runs take 21 s instead of 54 s. Projected to eleven cells on
       the 12 by 13 grid, characterisation with the kit calibration still needs about 54
       minutes on two cores (Characterisation, Run time).
   * - DR-19
     - With no CTS_BUF_LIST, CTS infers its buffers and a *CLKBUF* name wins, so the fragment
       would make our clock buffers CTS's only buffers in every design, and the first gcd try
       credited hfo_clkbuf_6 with a saving that mostly came from using one mid-size buffer.
     - breaks a requirement
     - ``flow/hfo.mk`` sets CTS_BUF_LIST to hfo_clkbuf_6, a design can set its own, and the
       fragment says why. ``make gcd`` runs four variants (kit, and kit with ours, each with
       CTS's own list and with sg13g2_buf_4 alone) at 2.8 ns and 1.96 ns.
     - ``doc/reports/gcd/gcd.txt``. At 2.8 ns sg13g2_buf_4 alone saves 7.9 % of the kit's total
       power against CTS's own list (sg13g2_buf_8), and with our cells CTS's own list, which is
       hfo_clkbuf_6 alone, saves 3.0 % more than sg13g2_buf_4 alone (6.0 % at 1.96 ns). The
       resizer's share is 0.1 % at 2.8 ns, where it placed none of our cells, and 2.1 % at
       1.96 ns, where it placed three hfo_buf_6. ``tests/flow.rs`` holds the fragment to a
       stated list.
   * - DR-20
     - Our max_capacitance was 0.41 pF per unit of drive against the kit's 0.3 (hfo_inv_3
       1.2228 pF, sg13g2_inv_4 1.2 pF), so once the footprints matched, repair_design could
       load hfo_inv_3 past what the kit allows its next drive up.
     - breaks a requirement
     - max_capacitance is the smaller of the slew rule's figure and the kit's figure per unit
       of drive times ours, read from the kit neighbours in the platform's Liberty. hfo_inv_3
       takes 0.8997 pF, hfo_buf_6 and hfo_clkbuf_6 1.8 pF, and the slew rule binds on hfo_inv_3
       and on hfo_invhs_4 (0.2961 pF).
     - ``tests/liberty.rs``: a figure between the two neighbours passes, 1.2001 pF (above
       sg13g2_inv_4) and 0.5999 pF (below sg13g2_inv_2) fail, with the neighbours in both
       orders; the writer refuses hfo_inv_3's tables stretched to 1.2001 pF; the committed
       Liberty at both corners lies between the neighbours of the platform's own file.
       ``tests/plan.rs``: the drive bound with unequal neighbours in both orders.
       ``tests/char.rs``: the smaller bound in both orders and a garbled limit result.
   * - DR-21
     - gcd's SDC sets the period, and ORFS takes the ABC clock period and the floorplan's
       constraints from that file, so a run at 70 % could not use it unchanged.
     - blocks the example
     - The 1.96 ns runs read ``build/gcd/constraint_1p96.sdc``, a copy with the one line
       ``set clk_period`` changed; make fails unless exactly one line differs.
     - ``make gcd``: the report reads the period back from each run's final SDC and ABC's
       period from the run (1960 ps in every 1.96 ns run).
   * - DR-22
     - Footprints were typed in ``cells/plan.toml`` while the plan reads them from the
       platform's Liberty.
     - minor
     - The plain drives' footprint keys left the plan, and the plan reader refuses one.
       ``hfo template`` reads the footprint and max_capacitance of every kit inverter and
       buffer from the platform's Liberty into the template, and ``hfo liberty`` gives a plain
       drive its neighbours' footprint, failing where they disagree.
     - ``tests/liberty.rs``: the committed Liberty's plain drives carry the footprint of each
       neighbour in the platform's file, and the clock and skewed cells do not.
       ``tests/template.rs``: the platform's Liberty read whole, missing, cut short, without
       a cell, a footprint or a max_capacitance. ``tests/flow.rs``: OpenROAD, with the
       platform's Liberty and ours and the platform's MATCH_CELL_FOOTPRINT, lists the kit's
       inverters and buffers as swap candidates of hfo_inv_3 and hfo_buf_6, and none of
       hfo_invhs_4 and hfo_clkbuf_6.

Findings after the central cells
--------------------------------

Two more cases came up when the central cells were probed with bad inputs and other seeds.
Both belong to the plan's own checks, so we list them here with the review's findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - swapped fault
     - The swapped_invhs_4 patch swapped the two widths but kept each device's ``ng``, so it
       asked for 0.15 um PMOS fingers and the copy never built. The fault was listed as a
       miss, though the bench could catch it.
     - breaks a requirement
     - The patch swaps the two devices' sizes, ``w`` and ``ng`` together (PMOS 0.6 um in one
       finger, NMOS 4.96 um in four).
     - signoff's fault run caught it by spec:invhs_4_skew: the copy builds at ten sites and
       its rise over fall is 8.09 and 9.33 (typ and slow), against at most 0.8.
   * - seed probe
     - With one worker, CP-SAT's random_seed alone changes nothing, so seeds 2 to 6 drew the
       seed-1 layout again and the probe tested nothing new.
     - breaks a requirement
     - The probe solves with ``--randomize`` (randomize_search, and variables and presolve
       constraints in permuted order) and fails a seed whose drawing equals the seed-1
       drawing.
     - ``make probe-seeds``. Every drawing passes signoff's drawn checks, but hfo_buf_6 draws
       the seed-1 layout at every seed and hfo_invhs_4 at three of five, which stand as listed
       misses (Cell generator, section Seeds).

Findings of the probe of the ORFS drop-in
-----------------------------------------

A probe of the library's use in a design fed corrupted copies of real outputs to the parts that
the ORFS drop-in added, as a new user might, and found bad input that passed with exit 0. Each
case now fails with a message naming the file.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - gcd report
     - A NaN or negative power and a negative count of routing violations were printed, the
       power's parts were never held to its total, and a run was known by its folder's name
       alone, so a renamed run showed another run's figures under the new name.
     - breaks a requirement
     - The report refuses a figure that is not finite or is negative, and parts that miss the
       total by more than the metrics' six-digit rounding. A run's name must agree with its
       final clock period, the list CTS was given and whether our Liberty and LEFs were read.
       Clock skew and hold buffers have rows of their own.
     - ``tests/test_gcd.py``. The runs of ``make gcd`` at 8d229e9 repeated every earlier figure.
       hfo_clkbuf_6 gave the least clock skew at both clocks (3.1 ps at 2.8 ns) and no run
       inserted hold buffers, so the probe's twice-the-skew did not appear on gcd.
   * - footprints
     - A template made from the kit's own Liberty under PDK_ROOT gave the plain drives
       footprints the platform does not know. An empty footprint, or one shared by inverters
       and buffers, was written, and a Liberty in fF was read as pF.
     - breaks a requirement
     - The template records the Liberty it read, and a plain drive takes a footprint only
       from the platform's. ``hfo template`` reads ``capacitive_load_unit`` and refuses an
       empty or shared footprint. Loading the template checks its kit and kit drives.
     - ``tests/template.rs``, ``tests/plan.rs``.
   * - max_capacitance
     - The drive rule dropped a NaN or zero neighbour by taking the minimum and took swapped
       figures. ``hfo liberty`` held only plain drives, and only to the larger neighbour.
     - breaks a requirement
     - A neighbour's figure must be finite and positive and grow with the drive. Every cell is
       held to its drive times the template's 0.3 pF per unit of drive and to its larger
       neighbour, and a plain drive also to its smaller one.
     - ``tests/plan.rs``, ``tests/liberty.rs``, ``tests/char.rs``.
   * - limit run
     - The limit run's points were not tied to its log, so another cell's points or swapped
       loads gave a wrong max_capacitance, and a transition falling with load passed.
     - breaks a requirement
     - Each deck prints the load ngspice holds for each point, and the reader compares them
       with the points file. Loads must be positive and increasing, and neither edge may get
       faster as the load rises.
     - ``tests/char.rs``.
   * - area
     - ``area : NaN;`` or a negative area was written from the drawing report.
     - breaks a requirement
     - The area must be the cell's width in sites times the template's site.
     - ``tests/report.rs``, ``tests/liberty.rs``.
   * - fragment
     - A second include doubled every entry, and ORFS stopped late on a wrong HFO_ROOT, a CTS
       list naming a clock buffer the design left out, or a damaged GDS.
     - breaks a requirement
     - ``flow/hfo.mk`` reads once, names HFO_ROOT in its messages, takes CTS's default list
       from the drawn clock buffers in HFO_CELLS, refuses a stated hfo cell outside them, and
       holds each GDS to the checksum ``make cells`` writes.
     - ``tests/flow.rs``, through ORFS's own Makefile.
   * - ABC
     - yosys-abc refuses our Liberty alone ("Library with only 2 cell classes cannot be
       used."), and the test's word filter let that line pass.
     - minor
     - The tests read our Liberty merged with the platform's, as a design does, and every
       line ABC prints must be one they expect.
     - ``tests/flow.rs``, ``tests/liberty.rs``.

Kit variant at drive 1
----------------------

The plan's kit variant of the demonstrator block first replaced each of our cells with the kit
cell at drive 1 and left sizing to repair_design, which mends slew, capacitance and fanout but
does not size for speed. A word line driven by hfo_inv_12 would be driven by sg13g2_inv_1 and
stay so, and the block's comparison would show the sizing, not the cells. The kit variant is
therefore built twice from the kit neighbours of the cells table, once with the lower and once
with the higher drive (sg13g2_inv_4 for the skewed inverters), with dont_touch as in the
``hfo`` variant. Both are routed, checked and simulated with the ``hfo`` variant (Demonstrator
block wldec, sections Cells and roles and Access study).
