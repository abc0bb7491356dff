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

Each point is one transient. The input rises, the output is given time to settle, the input
falls, and the output settles again. Each input edge is the driver waveform described under
Input edge below, scaled so that its 20 to 80 % time is the point's slew index. The rising input
follows the table's rise and the falling input its fall, mirrored to run from VDD to 0. The
deck prints raw figures only: the 50 % crossings of the input, the 20, 50 and 80 % crossings of
both output edges, and the charge that VDD and the input source deliver in each edge's window.
Before the points, an operating point with the input held low and then high gives the leakage
currents of VDD and of the input source. The cell has a VDD source of its own, so the charge is
the cell's alone.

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

The output is given 1 ns, a straight ramp's length (slew / 0.6), and 12 ns at max_capacitance
to settle after each input edge, because at max_capacitance the slower edge's 20 to 80 % time is
about 2.5 ns at the slow corner and it takes about 3.3 times that to come within 1 % of the
rail. The settling time counts from the edge's last point, which the rise table puts 2.25 slews
after its 80 % crossing, so each window holds the whole input edge and the output's tail. The
charge windows start at the edge's first point, before the input leaves its rail.

The largest time step of a point is a fiftieth of the faster of its input slew and the fastest
output edge the point can give, and never below 1 ps. That output edge is taken as the largest
of three figures: 0.15 of max_transition per share of max_capacitance (hfo_invhs_4's rise at
max_capacitance is 0.155 of it at typ), 3 % of the input slew (hfo_buf_6 gives 3.5 % at 1 fF)
and 5 ps. The input slew counts at every load, because a buffer's inner node switches about as
fast as its input. Without it, hfo_clkbuf_6's rise energy at 18.6 ps and 1.8 pF missed the
1 ps run by three times the tolerance below.

Against runs of the same decks with every step at 1 ps, each delay and slew of the four cells
at both corners stayed within 0.1 %, and each edge's energy within 0.1 % of the energy per
toggle, once the six digits that ngspice prints are allowed for. At large loads the internal
energy is about a hundredth of the supply's, so the last printed digit of the supply charge is
itself about 0.1 % of it. The closest case was hfo_invhs_4's rise energy at typ_1p20V_25C,
0.33 ns and max_capacitance, at 0.96 of the allowed difference. The earlier rule, a hundredth
of the slower of the input ramp and the output edge kept between 1 and 5 ps, missed by up to
7.8 times the allowed difference, on hfo_buf_6's slew at 0.33 ns and 1 fF, where a 5 ps step
gave a 28 ps edge about six points. ``tests/time_step.rs`` holds hfo_inv_3's whole typical grid
to the same bound. It reads the run that make made at the chosen steps and runs only the 1 ps
deck. The kept run counts only if its deck and points are the ones ``hfo char`` writes now, its
netlist copy matches the extraction, and its log is newer than both, so a stale run fails.

The eight grid runs (four cells at two corners) took 488 s of ngspice time with this rule, 773 s
with every step at 1 ps and 226 s with the earlier rule, each run on one core of this machine
while other jobs shared it. The rule saves 37 % against 1 ps steps but takes 2.2 times as long
as the earlier rule, whose coarser steps are what missed the bound. The buffers take most of it
(219 and 139 s of the 488). The costliest points have fast inputs at large loads, where the
input slew holds the step at 1 ps over windows of up to 26 ns.

Input edge
----------

A straight ramp of the same 20 to 80 % time makes a cell look faster than it is behind a real
driver, whose edge starts slowly and ends with a long tail. So the decks drive every input, in
the grid runs and in the limit run, with the edge of a kit inverter. ``make waveform`` captures
it and writes it to ``char/driver_waveform.toml``, and the decks depend on that file, so a new
capture runs the characterisation again. An extracted sg13g2_inv_1 at typ_1p20V_25C drives the
input of one more sg13g2_inv_1 and 37 fF, behind two sg13g2_inv_1 and a 50 ps ramp. The same run has two more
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

Behind the captured edge the inverters are slower than behind the ramp. At typ_1p20V_25C and
the grid's middle point (0.174 ns, 0.117 pF) hfo_inv_3 rises in 209.9 ps and falls in 196.0 ps,
against 191.9 and 172.4 ps behind the ramp, and its output slews grew from 165.9 and 126.0 ps
to 181.4 and 149.0 ps. The buffers' delays grew by 2 to 5 % there and by 5 to 8 % at
slow_1p08V_25C, while their slews moved by less than 1 %, because their own first stage drives
their output stage. The slow falling edge of hfo_invhs_4 reaches max_transition sooner, so its
slew rule is lower than behind the ramp.

The Liberty carries both edges as the driver waveforms driver_rise and driver_fall, with a row
of times for every slew of its tables, and every input pin names them. signoff's arcs take each
input edge from there, so they re-simulate a falling input with the same fall as our decks. Its
``[models] waveform`` stays unset, because it takes one rising edge and mirrors it for falling
inputs, and on the denser grid that missed our tables by up to 4.3 ps against the 2 ps bar.

Behind a kit driver
-------------------

``benches/behind_driver.sp`` simulates hfo_inv_3 and hfo_buf_6 a second time, driven by real
cells instead of a table. Two sg13g2_inv_1 behind a 50 ps ramp drive a third, whose output
and a shaping capacitor form the cell's input. All cells are the extractions of ``signoff
extract``, at typ_1p20V_25C. The load is each cell's load index 3 (0.117 and 0.234 pF). The
driver rises more slowly than it falls, so ``benches/behind_driver.py`` aims each input edge on
its own. It runs the bench at 30 and 45 fF, sets the capacitor on the line through the two
runs nearest the slew index 3 (0.174 ns), and runs again until that edge is within 1 % of it.
Each output edge is read from the run whose input edge drove it. Delay is 50 % to 50 % and slew
20 to 80 %, and the Liberty is interpolated at the input slew the run gave.
``tests/test_behind_driver.py`` holds every figure within 3 % of the typical Liberty.

On the build of fa1ac12 (``python -m benches.behind_driver --extracted build/extracted
--liberty build/lib/hfo_stdcell_typ_1p20V_25C.lib``) the input edges came to 174.0 and
174.2 ps with 33.9 to 49.4 fF. The same bench read against the ramp-driven Liberty of 8d229e9
shows what the driver waveform changed:

==============  ================  =========  ==============  =========  ==============
cell            figure            bench ps   waveform ps     error      ramp (8d229e9)
==============  ================  =========  ==============  =========  ==============
hfo_inv_3       cell_rise          211.03     209.94          +0.5 %    +10.0 %
hfo_inv_3       cell_fall          196.70     195.96          +0.4 %    +14.1 %
hfo_inv_3       rise_transition    185.09     181.44          +2.0 %    +11.6 %
hfo_inv_3       fall_transition    154.36     148.99          +3.6 %    +22.5 %
hfo_buf_6       cell_rise          228.86     230.00          -0.5 %     +2.6 %
hfo_buf_6       cell_fall          218.06     218.08           0.0 %     +2.4 %
hfo_buf_6       rise_transition    165.79     165.70          +0.1 %     +0.4 %
hfo_buf_6       fall_transition    128.59     128.44          +0.1 %     +0.9 %
==============  ================  =========  ==============  =========  ==============

The ramp left hfo_inv_3 10 to 23 % fast, more than the 5 to 9 % first estimated, and
hfo_buf_6 within 3 %, because the buffer's own first stage reshapes the edge before its
output stage. Behind the captured edge seven of the eight figures are within 2 %.
hfo_inv_3's falling slew stays 3.6 % above its table, so the test keeps that cell as a listed
miss (a strict xfail). Its cause is not found yet.

max_capacitance
---------------

The library's max_transition is 2.5074 ns, the largest input slew of the tables, so every
output slew the library allows is an input slew the tables cover. It is stated once, as
default_max_transition, in the header of both Liberty files. A cell's max_capacitance is the
smaller of two bounds, and the load index of its grid ends there.

- The slew rule: the largest load at which the slower output edge, at the slow corner and the
  largest input slew, stays within the slew limit of 2.158 ns, which is fitted on the kit's cells
  (below). The limit run brackets the crossing between two of its loads, and the reduction
  interpolates linearly and rounds down to 0.1 fF.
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
    hfo_inv_3      typ_1p20V_25C      0.8997   9.378   112.44   235.54    223.1    219.1    179.8    161.5    12.54    -0.68
    hfo_buf_6      typ_1p20V_25C      1.8000   6.406   546.05   381.92    243.2    239.0     89.8     78.0    20.40    30.33
    hfo_clkbuf_6   typ_1p20V_25C      1.8000   4.659   537.42   351.66    286.1    253.6     90.3     87.0    19.90    26.71
    hfo_invhs_4    typ_1p20V_25C      0.2961   8.214    96.48   255.82     85.8    273.2    105.8    178.5    11.71    -2.46
      at typ_1p20V_25C: slew index 5 (0.4851 ns) and load index 6 of each cell, counting from 0
    hfo_inv_3      slow_1p08V_25C     0.8997   9.033    12.89    15.83    335.9    327.5    214.3    193.6     8.66    -1.50
    hfo_buf_6      slow_1p08V_25C     1.8000   6.176    40.26    36.34    377.1    375.5    130.2    111.1    14.93    22.65
    hfo_clkbuf_6   slow_1p08V_25C     1.8000   4.493    38.38    35.73    427.1    397.4    126.7    124.8    14.81    20.37
    hfo_invhs_4    slow_1p08V_25C     0.2961   7.909    16.29    13.79    178.4    389.0    123.2    224.5     8.26    -2.67
      at slow_1p08V_25C: slew index 5 (0.4851 ns) and load index 6 of each cell, counting from 0
    cell             maxcap  slew rule drive rule  bound by
    hfo_inv_3        0.8997     0.8997     0.9000  slew rule
    hfo_buf_6        1.8000     2.1057     1.8000  drive rule
    hfo_clkbuf_6     1.8000     2.3235     1.8000  drive rule
    hfo_invhs_4      0.2961     0.2961     1.2000  slew rule
      pF; slew rule: slower edge at slow_1p08V_25C and 2.5074 ns input slew within 2.158 ns, the limit fitted on the kit's cells; drive rule: the kit neighbours' figure per unit of drive

The figures are those of ``doc/reports/char.txt``, which ``make views`` writes with ``hfo char
summary``, together with each cell's input capacitance, leakage, and delay, slew and energy at
the grid's middle point. ``tests/char.rs`` works max_capacitance out again from the slow
corner's own grid: for hfo_invhs_4 and hfo_inv_3 the slower edge at the largest slew must be
within 2 % of the slew limit at the last load and below it at the one before, and for hfo_buf_6
it must stay below the slew limit at 1.8 pF. Under the fitted limit hfo_inv_3 takes 0.8997 pF,
0.3 fF under the drive rule's 0.9 pF, because its slower edge at the slow corner is a little
slower per unit of drive than the kit inverters'. ``hfo liberty`` refuses a plain drive whose
max_capacitance lies outside its two neighbours' figures, and ``tests/liberty.rs`` holds the
committed Liberty to the platform's own file.

The slew limit is fitted on sg13g2_inv_2, inv_4, buf_4 and buf_8, characterised unchanged as
in the calibration below, so that the rule asks of our cells what the kit asks of its own. Their
limit runs at the slow corner give the slower edge at the kit's own max_capacitance, and the
fitted limit is the slowest of these edges rounded up to 1 ps. At it every kit cell keeps the
kit's figure under the smaller of the two rules, and no smaller limit does so. The inverters
need the whole 2.158 ns and the buffers reach their figures at 1.85 ns, so the slew rule alone
would give the buffers about 1.17 times the kit's figure, which the drive rule caps. ``make
kitcells`` writes the fit with ``hfo char fit``, which fails unless the library states the
fitted limit, and ``tests/fit.rs`` holds the fit to a limit just inside and just past the
slowest edge:

.. quoted from doc/reports/slew_limit.txt

::

    # written by make views (hfo char fit)
    cell                kit  edge at kit  slew rule    bounded
                         pF           ns         pF         pF
    sg13g2_inv_2     0.6000       2.1579     0.6000     0.6000
    sg13g2_inv_4     1.2000       2.1577     1.2002     1.2000
    sg13g2_buf_4     1.2000       1.8506     1.4020     1.2000
    sg13g2_buf_8     2.4000       1.8476     2.8078     2.4000
      slower edge at slow_1p08V_25C and 2.5074 ns input slew; the edge at the kit's max_capacitance is read from each limit run
      fitted slew limit 2.158 ns, the slowest of those edges rounded up to 1 ps; the library states 2.158 ns
      slew rule: the figure at the fitted limit; bounded: the smaller of it and the kit's own
Every deck prints each point's load as ngspice holds it on a line of its own. The limit run is
read only when its points are those of the cell's drive and the loads ngspice printed are the
points' loads, so points of another cell or in another order are refused rather than moving
the slew rule. Its loads must be positive and increasing, and neither edge's transition or delay
may fall as the load rises. Each edge is held on its own, because the slower edge alone can
hide a faster edge whose rows were swapped.

The limit run gives each point 1 ns, a straight ramp of the slew and 100 ns per pF per unit of
drive to settle after each input edge. hfo_invhs_4's weak edge, the slowest of the cells, takes
23.3 ns per pF per unit of drive at the slow corner, so its largest load still settles for 4.6
edges. ``hfo char limit`` refuses a run in which a point settles for fewer than four of the
slower edge's 20 to 80 % times that the run itself gave. Four edges take an RC edge from its
80 % crossing to within 0.1 % of the rail. A later cell with a slower weak edge fails there
instead of reading an edge that has not settled.

The settle was 333 ns per pF per unit of drive before, up to 272 ns at the largest load. With
the shorter settle the slower edge of every point of our four cells and of the four kit cells
of the calibration stayed within 0.03 %, and the slew rule of the buffers and of hfo_invhs_4
did not move. The plain inverters' slew rule, then taken at 2.5074 ns, moved by 0.2 to 0.3 fF, hfo_inv_3's from 1.0941
to 1.0939 pF, because the longer run put their rising edge, the slower one, past 100 ns, where
the six printed digits resolve only 1 ps. Computed inside ngspice, hfo_inv_3's rise transitions
at the two loads around the crossing agree between both runs within 0.003 %.

Calibration on the kit's cells
------------------------------

``make kitcells`` runs ``hfo char`` unchanged, through its ``--plan`` and ``--build`` options,
on sg13g2_inv_2, sg13g2_inv_4, sg13g2_buf_4 and sg13g2_buf_8 as ``signoff extract`` writes
them, and ``hfo liberty`` writes their typical Liberty under ``build/kitcells``. Their plan is
``cells/kitcells.toml`` and not a test case, because ``make test`` builds from it and signoff
judges what it gives. Each cell names itself as its only kit neighbour, so the drive rule gives
it the kit's own max_capacitance and its load index holds the kit's. ``hfo liberty`` takes the
area from a drawing report, which for a kit cell is written from the kit's LEF.

``signoff/kitcells.toml`` judges that Liberty in kind models on the kit's layout extracted with
C only, the netlist hfo char ran on. Beside the arcs at and between grid points, its reference
check holds the median error of delays and slews against the kit's tables to 10 %.

The report below sets our tables against the kit's typical Liberty in the PDK. The platform's
copy holds the same tables, leakage and max_capacitance for these four cells. Errors are taken
at the kit's own index points. Our grid holds every one of them, so neither side is
interpolated, whereas putting the kit's coarser tables onto our points would charge the kit's
interpolation to us. Energy is compared per toggle only, as the sum of the rise and fall
figures.

.. quoted from doc/reports/kit_calibration.txt

::

    # written by make kitcells (benches/kit_calibration.py)
    hfo char run unchanged on signoff's extraction of the kit cells at typ_1p20V_25C, against the kit's typical
    Liberty in the PDK (libs.ref/sg13g2_stdcell). Input edges, as the header of our Liberty of these cells states:
      the output edges of an extracted sg13g2_inv_1 at typ_1p20V_25C driving the input of one sg13g2_inv_1
      and 37 fF (char/driver_waveform.toml), its rise on rising inputs and its fall on falling inputs, each
      scaled to the slew index
    Each error is taken at the kit's own index points, which our grid holds, since each cell's max_capacitance
    is the kit's. Median is of the magnitudes, bias the median with its sign (negative: ours is faster or
    smaller). Energy per toggle is the sum of the rise and fall internal energy, since the kit splits it between
    the edges by another rule.

    inverters (sg13g2_inv_2, sg13g2_inv_4), error of ours against the kit's in %:
      arc type           points  median    bias   worst  where the worst lies
      cell_rise              98    0.65   -0.57   +7.64  sg13g2_inv_4 at 2.5074 ns and 0.001 pF
      cell_fall              98    0.89   +0.35   +6.76  sg13g2_inv_4 at 2.5074 ns and 0.001 pF
      rise_transition        98    0.87   -0.67   +7.30  sg13g2_inv_4 at 0.0186 ns and 0.001 pF
      fall_transition        98    0.91   -0.36   +8.18  sg13g2_inv_4 at 0.0966 ns and 0.001 pF
      energy per toggle      98    3.28   +2.95  +51.86  sg13g2_inv_4 at 0.3294 ns and 1.2 pF
      leakage                 4    9.32   -9.32  -13.92  sg13g2_inv_2 with the input low
      delays and slews      392    0.83   -0.51   +8.18

    buffers (sg13g2_buf_4, sg13g2_buf_8), error of ours against the kit's in %:
      arc type           points  median    bias   worst  where the worst lies
      cell_rise              98    4.50   -4.50  -10.35  sg13g2_buf_4 at 0.0186 ns and 0.001 pF
      cell_fall              98    6.96   -6.96  -12.84  sg13g2_buf_4 at 2.5074 ns and 0.001 pF
      rise_transition        98    1.48   -1.48  -10.95  sg13g2_buf_4 at 0.0186 ns and 0.001 pF
      fall_transition        98    2.84   -2.84  -10.62  sg13g2_buf_4 at 0.0186 ns and 0.001 pF
      energy per toggle      98    8.65   -8.65  -12.81  sg13g2_buf_4 at 0.0966 ns and 0.156 pF
      leakage                 4    8.17   -8.17  -10.70  sg13g2_buf_4 with the input high
      delays and slews      392    3.84   -3.84  -12.84

    all four cells, delays and slews: median 1.79 %, worst -12.84 % (sg13g2_buf_4 cell_fall at 2.5074 ns and 0.001 pF)

    sg13g2_buf_4 with capacitance added on its inner node net1 (extracted wiring 1.73 fF),
    in a copy of the netlist; the netlist we characterise keeps signoff's extraction. Errors in %:
      added fF  median    bias   worst  cell_rise cell_fall   rise_tr   fall_tr
             0    3.83   -3.83  -12.84      -4.62     -6.90     -1.51     -2.72
             1    2.71   -2.71  -10.68      -2.32     -4.46     -1.50     -2.66
           2.5    1.44   -1.27  -12.26      +0.55     -1.08     -1.47     -2.57
             4    2.15   -0.77  -13.46      +3.24     +2.08     -1.37     -2.30
      (per arc: the bias)
    The bias of sg13g2_buf_4's delays crosses zero at about 2.8 fF added. The kit characterised its
    buffers as if their inner node carried that much more than signoff's extraction gives. This is a
    known difference, and our characterisation stays on signoff's extraction.

    max_capacitance at slow_1p08V_25C, pF: the slew rule's figure from the limit run (the slower edge
    reaching the library's slew limit at the largest slew of the grid) beside the kit's own:
      cell           slew rule     kit   ratio
      sg13g2_inv_2      0.6000  0.6000   1.000
      sg13g2_inv_4      1.2002  1.2000   1.000
      sg13g2_buf_4      1.4020  1.2000   1.168
      sg13g2_buf_8      2.8078  2.4000   1.170

Driven by a straight ramp, the decks gave a median error of delays and slews of 5.35 % for the
inverters, 4.63 % for the buffers and 4.79 % over all four cells (``make kitcells`` at 851a022),
where a kind-models run of signoff at 0aeb5f6 had found 5.0 %. Behind the driver waveform, on
the 12 by 13 grid with the steps that follow the edges, the medians are 0.83 % for the
inverters, 3.84 % for the buffers and 1.79 % over all four (``make views`` after the merge of
the time-step and budget work, the commit that carries this report), as the report above gives
them. Behind the waveform on the earlier 8 by 8 grid they were 0.83, 3.82 and 1.79 % (``make
kitcells`` at 07f51ca). The inverters
meet the goal of 2 %. The buffers keep a known difference, nearly all of it in their delays,
whose median bias is 4.5 % fast on the rise and 7 % on the fall, while the medians of their
slews lie within 3 %. The sweep puts it in the first stage. About 2.8 fF more on sg13g2_buf_4's
inner node, whose extracted wiring is 1.73 fF, brings the bias of its delays to zero, so the kit
characterised its buffers with something our extraction does not have. We add nothing to the
netlists we characterise and keep signoff's extraction.

The limit run of each kit cell stays in ``build/kitcells/char/limit``, and the fit of the slew
limit above reads it.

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
max_capacitance is 0.2961 pF). All kit cells are extracted by ``signoff extract`` as ours are.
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
    hfo_inv_3      rise    0.0289   0.4489    12.2491     12.2415    1.2249  agrees
    hfo_inv_3      fall    0.0358   0.4489    -0.8898     -0.9101    0.0890  agrees
    hfo_buf_6      rise    0.0290   0.4489    21.1174     21.1119    2.1117  agrees
    hfo_buf_6      fall    0.0235   0.4489    30.7273     30.7510    3.0727  agrees
    hfo_clkbuf_6   rise    0.0233   0.4489    20.7979     20.7790    2.0798  agrees
    hfo_clkbuf_6   fall    0.0200   0.4489    27.7973     27.7884    2.7797  agrees
    hfo_invhs_4    rise    0.0268   0.1989    11.3535     11.3549    1.1353  agrees
    hfo_invhs_4    fall    0.0336   0.1989    -2.0477     -2.0666    0.2048  agrees
    hfo_inv_3: rise and fall differ by 13.1389 fJ, above the 2.4498 fJ of two tolerances on the larger edge
    hfo_buf_6: rise and fall differ by 9.6099 fJ, above the 6.1455 fJ of two tolerances on the larger edge
    hfo_clkbuf_6: rise and fall differ by 6.9994 fJ, above the 5.5595 fJ of two tolerances on the larger edge
    hfo_invhs_4: rise and fall differ by 13.4011 fJ, above the 2.2707 fJ of two tolerances on the larger edge
    energy check: 4 cells, every edge within 10 % of the bench

The worst difference is 2.3 %, on hfo_inv_3's falling edge. The fault energy_wrong_edge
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
budget gives it, and a whole CI run near 25 minutes. The limit run, then a quarter of the time,
was the first place to save.

The driver waveform's edges are longer than the ramp's and carry 31 points each, so a run takes
about 15 % more. The four grid runs of typ_1p20V_25C, two at a time on two cores of a machine
shared with other work, took 73 and 77 s of processor time behind the ramp and 84 and 94 s
behind the waveform (40 to 52 s and 45 to 58 s of wall time).

With the steps that follow the edges, the runs were timed again with ``taskset -c 2,3``, two
ngspice processes at a time and nothing else of ours on those cores. The figures are
processor time. The eight grid runs of 8 by 8 points took 394 s: hfo_buf_6 77 s at
typ_1p20V_25C and 80 s at slow_1p08V_25C, hfo_clkbuf_6 63 and 65 s, hfo_inv_3 30 and 29 s,
hfo_invhs_4 25 and 25 s. The four limit runs took 54 s with the earlier settle and 21 s with
the present one (hfo_buf_6 20.9 and 8.2 s, hfo_clkbuf_6 16.6 and 6.7 s, hfo_inv_3 8.9 and
3.2 s, hfo_invhs_4 7.7 and 2.9 s). The limit runs of the four kit cells of the calibration
took 56 and 23 s, and their typical grids 250 s (sg13g2_inv_2 22 s, sg13g2_inv_4 44 s,
sg13g2_buf_4 61 s, sg13g2_buf_8 122 s). The limit run is now about 12 % of our
characterisation rather than a quarter, and the shorter settle saves 7 % of it.

A run's time grows with the drive, as the kit pairs show: sg13g2_inv_4 and sg13g2_buf_8 each
take twice their half-drive cell. The projection takes each planned cell at its family's
measured time per unit of drive, the clock inverter with the inverters and hfo_invls_4 with
hfo_invhs_4, and counts the kit calibration with three more sg13g2_buf_4 grids for its
inner-node sweep. At 8 by 8 points the eleven cells and the kit calibration need 1903 s,
about 16 minutes on two cores, against 17 minutes with the earlier settle. The 12 by 13 grid
costs more than its share of points: hfo_inv_3's typical grid took 118 s on it and
hfo_buf_6's 254 s, 3.9 and 3.3 times their 8 by 8 runs. Scaled by those factors the same work
needs about 54 minutes on two cores, 42 of them for our own eleven cells, and the limit run's
saving is a little over a minute of it.

A whole ``.ci/run`` on a clean clone with an empty HOME took 36 min 11 s on two cores at 8117a75,
with the four cells on the 12 by 13 grid behind the driver waveform and the kit calibration.
Timed from each run's folder in that build, its ngspice runs took 1214 s for our four cells (the
limit runs 25 s, the grids 1189 s) and 1136 s for the calibration (the limit runs 28 s, the kit
cells' grids 640 s, the inner-node sweep 468 s), two at a time. Characterisation is thus about
20 of the 36 minutes, and at eleven cells the whole run would pass the 60 minutes that CI
allows. The open list holds this as ``plan:budget:eleven_cells``.
