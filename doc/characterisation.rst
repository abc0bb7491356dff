Characterisation
================

Every drawn cell is characterised on the netlist that ``signoff extract signoff/hfo.toml``
writes (``build/extracted/CELL.spice``, Magic, C only), with the kit's ``cornerMOSlv.lib``.
signoff simulates that same netlist when it checks the Liberty, so the two agree on parasitics.

==================  ========  =======  ===========
corner              models    VDD      temperature
==================  ========  =======  ===========
typ_1p20V_25C       mos_tt    1.20 V   25 C
slow_1p08V_25C      mos_ss    1.08 V   25 C
==================  ========  =======  ===========

Runs
----

``hfo char`` writes one ngspice deck per cell and run, and make runs each deck as one
single-threaded ngspice process in its own folder, side by side under ``make -j``:

- ``build/char/limit/CELL/``: the slow corner at the largest input slew, over loads of 0.01 to
  0.8 pF per unit of drive, which gives the slew rule's bound on max_capacitance;
- ``build/char/CORNER/CELL/``: the grid of input slew and load at each corner.

Each point is one transient. The input is a straight ramp from rail to rail whose 20 to 80 %
time is the slew index (the ramp takes slew / 0.6), as signoff drives it. The input rises, the
output is given time to settle, the input falls, and the output settles again. The deck prints
raw figures only: the 50 % crossings of the input, the 20, 50 and 80 % crossings of both output
edges, and the charge that VDD and the input source deliver in each edge's window. Before the
points, an operating point with the input held low and then high gives the leakage currents of
VDD and of the input source. The cell has a VDD source of its own, so the charge is the cell's
alone.

``hfo char reduce`` turns a run's log into ``tables.json`` in seconds, without ngspice, so a
change to the reduction never reruns a simulation. Make reruns ngspice only when a deck's text
changes, because ``hfo char deck`` leaves an unchanged deck untouched.

Reduction
---------

Delay runs from 50 % of the input to 50 % of the output and slew from 20 to 80 % of the output,
as in the kit's Liberty. The internal energy of an edge is the VDD charge in its window times
VDD, less the leakage of the state the input leaves behind over the window, less C_load
VDD\ :sup:`2` on the edge that charges the load (the output's rise). An inverter's falling edge
takes almost nothing from VDD, so its internal energy is small and can be negative (hfo_inv_3 gives
-1.4 fJ at the middle point). The kit's Liberty splits its internal energy between the two
edges by another rule, so we compare energy with kit cells per toggle only (the sum of both
edges), and the Liberty header says so. Leakage counts the power of every source, because with the input
held high its gates leak to the rails through the input source (2.6 to 73 pW in these runs). The
input capacitance is the input source's charge over the swing at the first load and the third
slew (0.0966 ns), for the input's rise and its fall.

Grid
----

The slew index is the kit's (0.0186 to 2.5074 ns) with one more point at 0.05 ns and four more
at 0.4851, 0.952, 1.6 and 2 ns, 12 points in all. The load index is 1 fF followed by 0.004,
0.01, 0.02, 0.03, 0.045, 0.06, 0.078, 0.13, 0.216, 0.36, 0.6 and 1 times the cell's
max_capacitance, the kit's shares from 0.078 up with six more below them. The grid is 12 by 13.

The extra points are there for interpolation between grid points. On the kit's index with one
point more in each first interval (8 by 8), the tables missed ngspice at the middle of a grid
cell by up to 10 % on hfo_inv_3 and 16 % on hfo_invhs_4, mostly low and at loads below
0.078 of max_capacitance with slow inputs. There a slow input lets the output move before the
input is half-way, so delay bends hard against load, and hfo_invhs_4's rising delay passes
through zero, where signoff allows only 2 ps. A study of every grid cell's middle (both
inverters, both corners, ramp input) chose this grid. Its largest miss is 84 % of signoff's bar
(5 % or 2 ps), on hfo_invhs_4's rising delay at typ_1p20V_25C, 2.25 ns and 16 fF. The buffers
met the bar on the old grid, whose largest miss was 88 % of it. The grid of 12 by 13 has 2.4
times the points of the old one.

The output is given 1 ns, the ramp again, and 12 ns at max_capacitance to settle after each
ramp, because at max_capacitance the slower edge's 20 to 80 % time is about 2.5 ns at the slow
corner and it takes about 3.3 times that to come within 1 % of the rail. The largest time step
is a hundredth of the slower of the input ramp and that output edge, kept between 1 and 5 ps.
A run of hfo_inv_3 at typ_1p20V_25C with every step at most 0.5 ps moved no crossing of its 64
points by more than 0.2 ps against a hundredth of the ramp alone, and taking the output edge
into the step as well moved no table entry of the four cells by more than 0.2 ps.

Input edge
----------

The decks still drive every input with a straight ramp. ``make waveform`` captures the edge a
real driver gives instead, for the decks to take later, and writes it to
``char/driver_waveform.toml``. An extracted sg13g2_inv_1 at typ_1p20V_25C drives the input of one
more sg13g2_inv_1 and 37 fF, behind two sg13g2_inv_1 and a 50 ps ramp. The same run has two more
drivers on the same input, one carrying only the receiving inverter and one carrying it with
600 fF. Both output edges are kept, because their tails differ. Each point of the table is a
time in units of the edge's own 20 to 80 % time, counted from its 20 % crossing, against the
share of the swing made by then. ngspice measures each share's crossing, in steps of 5 % of the
swing from 20 to 80 % and closer in the foot and the tail, and the table runs from 0.1 % of the
swing, written as share 0, to 99.9 %, written as share 1. Before the edge the driver's input
kicks its output past the rail and back, so a crossing below half the swing is the last one
before the 50 % crossing. ``hfo::char::waveform`` reads the table,
refuses a table that does not rise in time and share from 0 to 1 or whose 20 and 80 % crossings
lie more than 0.001 from one unit apart, and scales an edge to a given slew.

The run recorded with the table (``make waveform`` on the extraction of the build at 0c2cd07)
gave a 20 to 80 % time of 172.0 ps for the rising edge and 130.3 ps for the falling one. The 50 %
crossing lies at 0.416 and 0.446 units. The rising edge reaches 1 % at -0.278 units and 99 % at
2.305, the falling edge 1 % at -0.357 and 99 % at 2.011. That is close to an earlier check
outside the project, which found 2.36 against 2.07 at 99 %. The three captures agree less well
than that check's did. Behind 600 fF (2421 and 1799 ps) the edges stay within 0.10 units of the
table, and within 0.06 units from 20 % up to 99 %. Behind the receiving inverter alone (24.1 and
21.5 ps), whose input edge is about as fast as its own, they differ by up to 0.30 units, most in
the upper tail. The file gives the greatest difference of each edge as
capture_spread.

max_capacitance
---------------

The library's max_transition is 2.5074 ns, the largest input slew of the tables, so every
output slew the library allows is an input slew the tables cover. It is stated once, as
default_max_transition, in the header of both Liberty files. A cell's max_capacitance is the
smaller of two bounds, and the load index of its grid ends there.

- The slew rule: the largest load at which the slower output edge, at the slow corner and the
  largest input slew, stays within max_transition. The limit run brackets the crossing between
  two of its loads, and the reduction interpolates linearly and rounds down to 0.1 fF.
- The drive rule: the kit's max_capacitance per unit of drive times the cell's drive. The
  figure per unit is the smaller of the template's bound, which is the least over every kit
  inverter and buffer in the Liberty the ORFS platform loads, and the figures of the cell's kit
  neighbours. Every kit inverter and buffer gives 0.3 pF per unit. A neighbour whose figure is
  not a finite positive number, or is no larger than that of a smaller drive, fails the rule.

The drive rule matters because our plain drives share their footprint with the kit's. With the
slew rule alone hfo_inv_3 claimed 1.2228 pF, more than the 1.2 pF the kit allows sg13g2_inv_4,
so repair_design could have loaded it past what the kit gives its next drive up. ``hfo
liberty`` holds every cell to the bound per unit of drive and to its larger neighbour's
max_capacitance, and a plain drive to its smaller neighbour's as well. Clock and skewed cells
have footprints of their own, so the resizer never swaps them for a neighbour, and the slew
rule may bind below the neighbour's figure. The slew rule binds on the skewed cells' weak edge:

.. quoted from doc/reports/char.txt

::

    # written by make views (hfo char summary)
    cell           corner             maxcap     cin  leak lo  leak hi     rise     fall    rslew    fslew   rise E   fall E
                                          pF      fF       pW       pW       ps       ps       ps       ps       fJ       fJ
    hfo_inv_3      typ_1p20V_25C      0.9000   9.378   112.44   235.54    219.0    211.6    169.7    147.3    12.72    -0.55
    hfo_buf_6      typ_1p20V_25C      1.8000   6.404   546.05   381.92    238.8    237.2     88.2     76.8    20.54    30.49
    hfo_clkbuf_6   typ_1p20V_25C      1.8000   4.658   537.42   351.66    277.5    251.2     87.2     85.6    19.97    26.82
    hfo_invhs_4    typ_1p20V_25C      0.4258   8.215    96.48   255.82    108.0    295.5    119.8    179.3    11.71    -2.57
      at typ_1p20V_25C: slew index 5 (0.4851 ns) and load index 6 of each cell, counting from 0
    hfo_inv_3      slow_1p08V_25C     0.9000   9.034    12.89    15.83    318.6    302.9    185.2    159.5     8.63    -1.56
    hfo_buf_6      slow_1p08V_25C     1.8000   6.175    40.26    36.34    359.1    363.4    127.6    108.2    14.97    22.68
    hfo_clkbuf_6   slow_1p08V_25C     1.8000   4.492    38.38    35.73    399.1    383.9    121.1    121.6    14.86    20.40
    hfo_invhs_4    slow_1p08V_25C     0.4258   7.909    16.29    13.79    202.1    392.6    128.9    204.7     8.31    -2.64
      at slow_1p08V_25C: slew index 5 (0.4851 ns) and load index 6 of each cell, counting from 0
    cell             maxcap  slew rule drive rule  bound by
    hfo_inv_3        0.9000     1.2228     0.9000  drive rule
    hfo_buf_6        1.8000     2.4514     1.8000  drive rule
    hfo_clkbuf_6     1.8000     2.7064     1.8000  drive rule
    hfo_invhs_4      0.4258     0.4258     1.2000  slew rule
      pF; slew rule: slower edge at slow_1p08V_25C within 2.5074 ns; drive rule: the kit neighbours' figure per unit of drive

The figures are those of ``doc/reports/char.txt``, which ``make views`` writes with ``hfo char
summary``, together with each cell's input capacitance, leakage, and delay, slew and energy at
the grid's middle point. ``tests/char.rs`` works max_capacitance out again from the slow
corner's own grid: for hfo_invhs_4 the slower edge at the largest slew must be within 2 % of
max_transition at the last load and below it at the one before, and for hfo_inv_3 it must stay
below 95 % of max_transition at 0.9 pF. ``hfo liberty`` refuses a plain drive whose
max_capacitance lies outside its two neighbours' figures, and ``tests/liberty.rs`` holds the
committed Liberty to the platform's own file.

Every deck prints each point's load as ngspice holds it on a line of its own. The limit run is
read only when its points are those of the cell's drive and the loads ngspice printed are the
points' loads, so points of another cell or in another order are refused rather than moving
the slew rule. Its loads must be positive and increasing, and neither edge's transition or delay
may fall as the load rises. Each edge is held on its own, because the slower edge alone can
hide a faster edge whose rows were swapped.

Views
-----

``hfo liberty CORNER`` writes ``lib/hfo_stdcell_CORNER.lib`` from the tables of every drawn
cell, with the kit's units and thresholds, the area of the drawing report, the function of
``cells/plan.toml`` and a footprint. A plain drive (hfo_inv_3, hfo_buf_6) takes the footprint
of its kit neighbours in the platform's Liberty ("IN" and "BU"), which ``hfo template`` records
in the template; clock and skewed cells take their own from the plan. Each cell has table
templates of its own grid, because ABC's ``read_lib`` crashes on a template without index_1
and index_2. ``hfo verilog`` reads the typical Liberty back with the
liberty-parser crate and writes ``verilog/CELL.v``, whose specify delays are the cell_rise and
cell_fall entries at the grid's middle, slew index 5 (0.4851 ns) and load index 6 (0.078 times
max_capacitance), counting from 0. ``hfo verilog
--check`` holds each delay to that entry in ``make test``. ``make views`` copies both views over
the committed ones, and signoff's rebuilt check holds them equal to a fresh build.

The area must be finite, positive and the cell's drawn sites times the template's site, because
OpenSTA and ABC read an area of NaN or below zero without a warning.

Sign-off
--------

In the signoff runs of ``make test`` on a clean clone at 441e636 and at 3979ae8 (after the
buffers were redrawn), liberty passed 52 of 52 items, logic 17 of 17 and arcs 96 of 96, for the
four cells at both corners. arcs simulates each table again at one grid point and at its sharp
bends, and holds delay and slew within 5 % or 2 ps, and pin capacitance, leakage and the sum of
both edges' energy within a factor of 1.35. The largest difference of its delay and slew points
was 0.8 % in both runs, hfo_inv_3's falling slew at slow_1p08V_25C (231 ps in the table against
232.8 ps in ngspice, at a bend), and every leakage state agreed exactly once the input source's
power was counted.

The same Liberty is judged a second time in kind models (``signoff/hfo_models.toml``, in ``make
test`` after ``signoff/hfo.toml``), on the extracted netlists that ``hfo char`` simulates. There
arcs also simulates one point in the middle of a grid cell for each table, and delay and slew
must hold the same 5 % or 2 ps there, so a grid too coarse for interpolation fails. It must
pass whole, since a missed delay or slew of kind models cannot be pending. On the old 8 by 8
grid it failed hfo_invhs_4's rising delay by 5.2 % at typ_1p20V_25C and 6.2 % at
slow_1p08V_25C. On the present grid it passes, and so did 40 more draws of its points
(``--seed 1`` to ``40``), each of which draws other grid cells.

Energy measured twice
---------------------

signoff's arcs check compares only the sum of a cell's rise and fall energy, which a swap of
the two edges leaves as it is, so ``benches/energy_check.sp`` measures each edge again in
another way. Two sg13g2_inv_1 behind a 50 ps ramp drive the cell's input, and the cell drives
four sg13g2_inv_4 inputs and a capacitor of 400 fF (150 fF for hfo_invhs_4, whose
max_capacitance is 0.43 pF). All kit cells are extracted by ``signoff extract`` as ours are.
Each cell has a VDD source of its own, the edges are split halfway between the output
crossings, and leakage is taken from each static state. The load is measured, not assumed:
two 0 V sources in the load path give the charge into the capacitor and into the kit gates on
the rising output, and that charge over VDD is the C_load whose C_load VDD\ :sup:`2` is
taken off. The four kit gates take 48.9 fF.

``hfo energy-check`` interpolates the typical Liberty's rise_power and fall_power tables at the
slew and load the bench delivered, and never extrapolates. Each edge must agree within 10 % of
the bench's own figure for that edge. We compare each edge against itself, not against the
larger edge, because an inverter's falling edge is a small negative energy (about -0.9 fJ for
hfo_inv_3) and 10 % of its rising edge would let a doubled fall pass. At the same point the two
edges must differ by more than twice the tolerance on the larger edge, so that swapped edges
fail even when the Liberty is off by a whole tolerance. hfo_clkbuf_6 is the tightest case, with
its edges 7.0 fJ apart against a limit of 5.6 fJ. ``tests/energy_check.rs`` holds a case just
inside and just past the tolerance on each edge, both edges swapped in the bench and in the
Liberty, a doubled rise and a doubled fall, and missing or garbled inputs, each of which must
fail where it should.

``doc/reports/energy.txt``, which ``make views`` writes from ``hfo energy-check``, gives:

.. quoted from doc/reports/energy.txt

::

    # written by make views (hfo energy-check)
    cell           edge   slew ns  load pF   bench fJ  library fJ  limit fJ  verdict
    hfo_inv_3      rise    0.0289   0.4489    12.2491     12.1486    1.2249  agrees
    hfo_inv_3      fall    0.0358   0.4489    -0.8898     -0.9190    0.0890  agrees
    hfo_buf_6      rise    0.0290   0.4489    21.1174     21.1206    2.1117  agrees
    hfo_buf_6      fall    0.0235   0.4489    30.7273     30.7106    3.0727  agrees
    hfo_clkbuf_6   rise    0.0233   0.4489    20.7979     20.7629    2.0798  agrees
    hfo_clkbuf_6   fall    0.0200   0.4489    27.7973     27.7601    2.7797  agrees
    hfo_invhs_4    rise    0.0268   0.1989    11.3535     11.2196    1.1353  agrees
    hfo_invhs_4    fall    0.0336   0.1989    -2.0477     -2.0948    0.2048  agrees
    hfo_inv_3: rise and fall differ by 13.1389 fJ, above the 2.4498 fJ of two tolerances on the larger edge
    hfo_buf_6: rise and fall differ by 9.6099 fJ, above the 6.1455 fJ of two tolerances on the larger edge
    hfo_clkbuf_6: rise and fall differ by 6.9994 fJ, above the 5.5595 fJ of two tolerances on the larger edge
    hfo_invhs_4: rise and fall differ by 13.4011 fJ, above the 2.2707 fJ of two tolerances on the larger edge
    energy check: 4 cells, every edge within 10 % of the bench

The worst difference is 3.3 %, on hfo_inv_3's falling edge. The fault energy_wrong_edge
takes each edge's VDD charge from the other edge's window in the reduction. signoff plants
it in a copy, which reduces the kept ngspice runs again and writes the typical Liberty anew,
and the energy check must then fail (``make energy-check`` in the copy).

Run time
--------

The characterisation of the four cells, twelve ngspice runs from scratch (``make char`` under
``taskset -c 0,1``), took 5 min 5 s on two cores, and a whole ``.ci/run`` on a clean clone with
an empty HOME took 11 min 18 s at 441e636 and 11 min 20 s at 3979ae8, on two cores. Most of it
is the buffers' grids, whose runs take about twice an inverter's. At this rate the eleven
planned cells would need about 14 minutes of characterisation, against the 10 minutes the plan's
budget gives it, and a whole CI run near 25 minutes. The limit run, a quarter of the time, is
the first place to save: it gives each load past max_capacitance up to 270 ns to settle.
