hfo_buf_6 and hfo_clkbuf_6 sizing
==================================

hfo_buf_6 and hfo_clkbuf_6 are the two buffers of drive 6. Each is two inverter stages, A to
net1 to X, with ports in the order ``X A VDD VSS``. hfo_buf_6 is the general buffer, with an
output stage of six kit inverter units. hfo_clkbuf_6 is the clock buffer, whose P to N ratios
are set so that its rising and falling outputs match in delay and in slew. All devices are
sg13_lv_pmos and sg13_lv_nmos with L = 0.13 um. We chose these sizes:

=============  ======  =========  =======  =========  =======  =======
cell           stage   PMOS (um)  PMOS ng  NMOS (um)  NMOS ng  columns
=============  ======  =========  =======  =========  =======  =======
hfo_buf_6      input   2.24       2        1.48       2        2
hfo_buf_6      output  6.72       6        4.44       6        6
hfo_clkbuf_6   input   1.93       2        0.86       1        2
hfo_clkbuf_6   output  7.44       6        3.72       4        6
=============  ======  =========  =======  =========  =======  =======

In the CDL, MP0 and MN0 are the input stage on net1, and MP1 and MN1 the output stage on X,
as in the kit's sg13g2_buf cells. Both cells use 8 of the 9 gate columns that the 12-site
budget allows and are drawn in ten sites. The input stage of hfo_buf_6 is two kit units, where
one kit unit is the inverter of 1.12 um PMOS and 0.74 um NMOS, and that of hfo_clkbuf_6 is 1.5
units. Both were first sized on the schematic at 1.5 units, and hfo_buf_6 was then widened on
the extracted cells against the kit's neighbours (see "Input stages against the kit
neighbours").

Specification rows
------------------

========================  ===================================  =======  ============================================
row                       figure                               limit    meaning
========================  ===================================  =======  ============================================
clkbuf_6_match            skew.hfo_clkbuf_6_delay_mismatch     <= 0.10  abs(rise - fall) / mean delay, 50 ps, 90 fF
clkbuf_6_slew_match       skew.hfo_clkbuf_6_slew_mismatch      <= 0.15  abs(rise - fall) / mean output slew
buf_6_delay_vs_buf_4      inbetween.hfo_buf_6_delay_ratio      <= 1.0   slower edge over sg13g2_buf_4's, 90 fF
buf_6_energy_vs_buf_8     inbetween.hfo_buf_6_energy_ratio     <= 0.85  energy per toggle over sg13g2_buf_8's
clkbuf_6_delay_vs_buf_4   inbetween.hfo_clkbuf_6_delay_ratio   <= 1.0   slower edge over sg13g2_buf_4's, 90 fF
clkbuf_6_energy_vs_buf_8  inbetween.hfo_clkbuf_6_energy_ratio  <= 0.85  energy per toggle over sg13g2_buf_8's
========================  ===================================  =======  ============================================

Rise and fall name the output edge. Delays run from 50 % of the input to 50 % of the output,
and slews from 20 % to 80 % of the output swing, as in the kit's Liberty. Both rows must hold
at typ_1p20V_25C (mos_tt, 1.20 V, 25 C) and slow_1p08V_25C (mos_ss, 1.08 V, 25 C) on the
extracted cell. The inbetween rows hold both buffers against the kit's sg13g2_buf_4 and
sg13g2_buf_8 at the same corners, on extracted netlists of all four cells.

Finger limits and width
-----------------------

The generator draws a device of total width W in the fewest fingers whose width stays within
the frame: at most 1.24 um for a PMOS finger, at most 0.96 um for an NMOS finger, at least
0.30 um for any finger, on a 5 nm grid. The kit's models take the finger width from w / ng, so
every size in this study runs with ng equal to the fingers it is drawn with. A stage takes as
many gate columns as the larger of its two finger counts, and the two stages together may take
at most 9 columns, so that the cell stays within 12 sites.

Six kit units (6.72 um and 4.44 um) take six columns each for PMOS and NMOS, since 4.44 um in
five fingers of 0.888 um is off the grid.

hfo_buf_6 input stage on the schematic
--------------------------------------

We first sized the input stage for a stage effort near 4: the output stage's gate width of
11.16 um over the input stage's 2.79 um, which is 1.5 kit units. We compared it with one and two units,
each with the kit's P to N ratio of 1.51, driving 90 fF from a 50 ps Liberty slew (an 83.3 ps
ramp from rail to rail). The input capacitance is the charge that the input source delivers
over each input edge, divided by VDD, and so includes the Miller charge of net1. The effort is
the output stage's gate width over the input stage's. The figures come from the same command
as the clkbuf_6 tables below.

=============  ==============  =========  =========  ============  ============  ==========
input (um)     corner          rise (ps)  fall (ps)  C rise (fF)   C fall (fF)   effort
=============  ==============  =========  =========  ============  ============  ==========
1.12 / 0.74    typ_1p20V_25C   138.6      153.0      3.75          3.75          6
1.68 / 1.11    typ_1p20V_25C   119.1      125.2      5.03          5.04          4
2.24 / 1.48    typ_1p20V_25C   108.5      112.5      6.72          6.72          3
1.12 / 0.74    slow_1p08V_25C  206.0      229.5      3.55          3.55          6
1.68 / 1.11    slow_1p08V_25C  176.2      186.1      4.74          4.74          4
2.24 / 1.48    slow_1p08V_25C  159.1      166.2      6.33          6.33          3
=============  ==============  =========  =========  ============  ============  ==========

Going from 1.5 to 2 units saves about 10 % of the delay at both corners and costs a third more
input capacitance, which the driving gate pays for. Going down to 1 unit saves 1.3 fF and costs
19 % of the delay at typ_1p20V_25C and 20 % at slow_1p08V_25C. On the schematic we kept 1.5
units. The extracted comparison below then chose two units, which fits the same two columns
(PMOS and NMOS fingers of 1.12 um and 0.74 um).

hfo_clkbuf_6 bench
------------------

``benches/skew.sp`` holds the rows of both drawn skewed and clock cells. Its hfo_clkbuf_6 blocks
drive xclk6 through a linear input ramp with a rising edge at 200 ps and a falling edge at
1.2 ns, with 90 fF on its output, and measure both delays and both slews in the transient
that also serves hfo_invhs_4. The four values go to ``delays.txt`` in the run folder, and the
deck prints only ``hfo_clkbuf_6_delay_mismatch`` and ``hfo_clkbuf_6_slew_mismatch``. Both are
absolute values, so neither can meet its row by being negative. A measure that fails, as when
an edge never arrives, is an ngspice error and voids the run. Every node, instance, parameter
and measure of these blocks has clk6 in its name.

Each block that belongs to one cell is headed by a comment with the cell's name, and
``spice_run.bench_for`` drops the other cells' blocks, so each sizing study runs the signed-off
deck with its own cell alone.

As for hfo_invhs_4, we read the row's 50 ps ramp as a Liberty slew of 50 ps, which is an
83.3 ps ramp from rail to rail. The study also runs every size with a 50 ps ramp from rail to
rail (``clk6_slew=30p``), and takes the worse of the two readings.

hfo_clkbuf_6 study
------------------

``benches/sizing/sweep_clkbuf_6.py`` sweeps the P to N ratio of both stages on the schematic.
It keeps the output stage's gate width at six kit units (11.16 um) and the input stage's at a
quarter of that (2.79 um), and rounds each width to equal fingers that the frame allows. Each
corner of the sweep is one single-threaded ngspice process that changes the sizes between points with
``alterparam`` and ``reset``. It also checks each printed mismatch against the one worked out
from the four values in ``delays.txt``. The tables come from this command, run on 2026-12-19
from the project root (38 s), and ``cells/hfo_clkbuf_6.cdl`` holds the CDL it writes for the
choice::

    PDK=ihp-sg13g2 build/venv/bin/python -m benches.sizing.sweep_clkbuf_6 --cdl build/clkbuf_work/hfo_clkbuf_6.cdl

Each entry is delay mismatch / slew mismatch, the worse of the two ramp readings. Widths are
in um. The input stages take two columns each. The output stages with a P to N ratio up to 2.00
take six columns and the others seven, so every size fits the 9 columns.

typ_1p20V_25C:

==========  ====  ==============  =============  =============  ==============  =============
input (um)  P/N   out 6.69/4.475  out 7.11/4.05  out 7.44/3.72  out 7.735/3.44  out 7.98/3.18
                  P/N 1.49        P/N 1.76       P/N 2.00       P/N 2.25        P/N 2.51
==========  ====  ==============  =============  =============  ==============  =============
1.4/1.4     1.00  0.238 / 0.119   0.308 / 0.009  0.357 / 0.099  0.408 / 0.198   0.455 / 0.289
1.67/1.12   1.49  0.053 / 0.187   0.124 / 0.056  0.174 / 0.035  0.227 / 0.136   0.278 / 0.230
1.86/0.93   2.00  0.062 / 0.227   0.010 / 0.095  0.060 / 0.005  0.114 / 0.098   0.166 / 0.193
1.93/0.86   2.24  0.119 / 0.246   0.048 / 0.115  0.002 / 0.025  0.057 / 0.077   0.109 / 0.172
1.99/0.795  2.50  0.175 / 0.266   0.104 / 0.135  0.054 / 0.046  0.001 / 0.057   0.053 / 0.152
2.09/0.7    2.99  0.266 / 0.300   0.197 / 0.171  0.147 / 0.082  0.093 / 0.019   0.041 / 0.114
==========  ====  ==============  =============  =============  ==============  =============

slow_1p08V_25C:

==========  ====  ==============  =============  =============  ==============  =============
input (um)  P/N   out 6.69/4.475  out 7.11/4.05  out 7.44/3.72  out 7.735/3.44  out 7.98/3.18
                  P/N 1.49        P/N 1.76       P/N 2.00       P/N 2.25        P/N 2.51
==========  ====  ==============  =============  =============  ==============  =============
1.4/1.4     1.00  0.252 / 0.116   0.323 / 0.018  0.372 / 0.106  0.424 / 0.208   0.473 / 0.303
1.67/1.12   1.49  0.053 / 0.181   0.127 / 0.044  0.176 / 0.045  0.231 / 0.150   0.283 / 0.248
1.86/0.93   2.00  0.060 / 0.217   0.014 / 0.079  0.064 / 0.011  0.120 / 0.117   0.174 / 0.216
1.93/0.86   2.24  0.121 / 0.235   0.047 / 0.097  0.002 / 0.008  0.058 / 0.098   0.113 / 0.197
1.99/0.795  2.50  0.180 / 0.253   0.107 / 0.116  0.058 / 0.027  0.002 / 0.079   0.053 / 0.178
2.09/0.7    2.99  0.278 / 0.285   0.206 / 0.149  0.158 / 0.062  0.102 / 0.044   0.047 / 0.143
==========  ====  ==============  =============  =============  ==============  =============

The output stage's ratio sets the slew mismatch, which is least near 2. The delay mismatch
follows a diagonal: a stronger output PMOS needs a stronger input PMOS to keep the two paths
equal, and one step of the input ratio (0.25) moves it by about 0.055.

Choice
------

We aimed for a delay mismatch of at most 0.06 and a slew mismatch of at most 0.10, each the
worst of both corners and both ramp readings. Among the sizes that meet both and fit the cell,
the script takes the one that uses the least share of its rows' limits, and the fewer columns
on a tie. That is an input stage of PMOS 1.93 um and NMOS 0.86 um, and an output stage of PMOS
7.44 um and NMOS 3.72 um. The table also shows the kit-ratio buffer, which has the sizes of
hfo_buf_6 with its first input stage of 1.5 units. Its slew mismatch of 0.165 fails its row.

====================  ==============  ====  ==============  =============  =========  =========  =========  =========
buffer                corner          ramp  delay mismatch  slew mismatch  rise (ps)  fall (ps)  rise slew  fall slew
====================  ==============  ====  ==============  =============  =========  =========  =========  =========
chosen                typ_1p20V_25C   Lib   0.0005          0.0251         125.7      125.8      66.9       65.2
chosen                typ_1p20V_25C   r2r   0.0025          0.0251         117.0      117.3      66.8       65.2
chosen                slow_1p08V_25C  Lib   0.0023          0.0078         185.9      186.3      101.0      100.2
chosen                slow_1p08V_25C  r2r   0.0024          0.0078         176.2      176.6      101.0      100.2
kit ratio             typ_1p20V_25C   Lib   0.0498          0.1651         119.1      125.2      70.4       59.7
kit ratio             typ_1p20V_25C   r2r   0.0570          0.1652         110.2      116.7      70.4       59.6
kit ratio             slow_1p08V_25C  Lib   0.0548          0.1543         176.2      186.1      107.2      91.9
kit ratio             slow_1p08V_25C  r2r   0.0596          0.1543         166.2      176.4      107.2      91.9
====================  ==============  ====  ==============  =============  =========  =========  =========  =========

"Lib" is the 50 ps Liberty slew and "r2r" the 50 ps ramp from rail to rail. Slews are in ps.
The mean delay of the matched clock buffer is about 3 % longer than that of the kit-ratio
buffer at both corners, and its slower edge is within 1 % of the kit-ratio buffer's.

Input stages against the kit neighbours
---------------------------------------

The inbetween bench (``benches/inbetween.sp``) drives each buffer and the kit's sg13g2_buf_4 and
sg13g2_buf_8 from one 50 ps Liberty slew (an 83.3 ps ramp from rail to rail) into 90 fF, all
four extracted by signoff in the same way. Each device has its own VDD source. The delay ratio
is our slower edge's 50 % delay over sg13g2_buf_4's slower edge, and the energy ratio is our
internal energy per toggle over sg13g2_buf_8's. The energy of a toggle is the mean of both
edges' VDD energy, less leakage and less the charge that goes into the load on the rising
output times VDD. At 1.5 units, hfo_buf_6 took 124.7 ps and 130.4 ps against sg13g2_buf_4's
142.7 ps and 124.3 ps at typ_1p20V_25C, so both rows held, but with little to spare on delay
at this load for a cell of one and a half times the drive.

We drew every input stage from one to three kit units, at the kit's P to N ratio for
hfo_buf_6 and at the clkbuf_6 input ratio of 2.24 for hfo_clkbuf_6, with the output stages as
they are. Each size was drawn in its own copy of the project under ``build/sweep/``, with the
two input-stage lines of both CDL files edited, and run there with::

    make cells build/extracted/hfo_buf_6.spice
    build/target/release/hfo report
    signoff sim signoff/hfo.toml inbetween
    signoff sim signoff/hfo.toml skew

The make targets draw and extract the cells. Characterisation was left out, since the benches
read only the extracted netlists. The figures below are those runs, on 2026-12-20. The 1.5-unit
rows are the drawn cells of that day, and they agree with ``signoff run signoff/hfo.toml --only
spec`` on the same drawings to the last digit.

hfo_clkbuf_6 did not draw at one unit. Its NMOS of 0.575 um in one finger (PMOS 1.29 um) left
the placement model infeasible, as did 1.24 / 0.555 um, while 1.35 / 0.60 um (1.05 units)
drew in ten sites, so that is its smallest point. The three-unit point is 3.72 / 1.66 um (2.9
units), because 3.86 um of PMOS would need a fourth column and the cell would pass the 9
columns of its 12 sites. Sizes are in um, "units" is the input stage's gate width over
1.86 um, and the rise and fall delays are in ps.

hfo_buf_6, typ_1p20V_25C:

=============  =====  =====  =====  =====  ===========  ============
input (um)     units  sites  rise   fall   delay ratio  energy ratio
=============  =====  =====  =====  =====  ===========  ============
1.12 / 0.74    1.0    10     145.4  159.4  1.117        0.766
1.68 / 1.11    1.5    10     124.7  130.4  0.914        0.787
2.24 / 1.48    2.0    10     112.9  116.7  0.818        0.804
2.79 / 1.86    2.5    11     105.3  107.7  0.755        0.813
3.36 / 2.22    3.0    11     102.6  102.7  0.720        0.841
=============  =====  =====  =====  =====  ===========  ============

hfo_buf_6, slow_1p08V_25C:

=============  =====  =====  =====  =====  ===========  ============
input (um)     units  sites  rise   fall   delay ratio  energy ratio
=============  =====  =====  =====  =====  ===========  ============
1.12 / 0.74    1.0    10     220.3  244.9  1.140        0.760
1.68 / 1.11    1.5    10     187.7  198.1  0.922        0.784
2.24 / 1.48    2.0    10     168.2  175.9  0.819        0.803
2.79 / 1.86    2.5    11     155.8  161.6  0.752        0.815
3.36 / 2.22    3.0    11     151.8  153.6  0.715        0.844
=============  =====  =====  =====  =====  ===========  ============

hfo_clkbuf_6, typ_1p20V_25C:

=============  =====  =====  =====  =====  ===========  ============  ==============  =============
input (um)     units  sites  rise   fall   delay ratio  energy ratio  delay mismatch  slew mismatch
=============  =====  =====  =====  =====  ===========  ============  ==============  =============
1.35 / 0.60    1.05   10     148.9  143.2  1.043        0.681         0.0388          0.0228
1.93 / 0.86    1.5    10     125.6  124.1  0.881        0.702         0.0121          0.0149
2.58 / 1.15    2.0    11     114.4  111.7  0.802        0.709         0.0237          0.0259
3.21 / 1.43    2.5    11     106.6  105.2  0.747        0.728         0.0131          0.0262
3.72 / 1.66    2.9    11     102.0  101.4  0.715        0.741         0.0058          0.0270
=============  =====  =====  =====  =====  ===========  ============  ==============  =============

hfo_clkbuf_6, slow_1p08V_25C:

=============  =====  =====  =====  =====  ===========  ============  ==============  =============
input (um)     units  sites  rise   fall   delay ratio  energy ratio  delay mismatch  slew mismatch
=============  =====  =====  =====  =====  ===========  ============  ==============  =============
1.35 / 0.60    1.05   10     227.1  217.6  1.057        0.675         0.0429          0.0056
1.93 / 0.86    1.5    10     188.4  186.7  0.877        0.698         0.0093          0.0007
2.58 / 1.15    2.0    11     171.5  167.1  0.798        0.708         0.0259          0.0129
3.21 / 1.43    2.5    11     158.3  156.6  0.737        0.728         0.0108          0.0136
3.72 / 1.66    2.9    11     150.8  150.7  0.702        0.742         0.0006          0.0145
=============  =====  =====  =====  =====  ===========  ============  ==============  =============

sg13g2_buf_4 gave 142.7 / 124.3 ps at typ_1p20V_25C and 214.9 / 187.4 ps at slow_1p08V_25C,
and sg13g2_buf_8 34.3 fJ and 27.9 fJ per toggle. A wider input stage shortens both edges, and
it costs energy only in net1, so the energy ratio climbs slowly while the delay ratio falls
fast up to two units and then levels off. At one unit both buffers fail the delay row.

Choice of input stage
---------------------

The rows ask only that our buffer be no slower than sg13g2_buf_4 and use at most 0.85 of
sg13g2_buf_8's energy. We want a clear lead over the smaller neighbour as well, so we take the
smallest input stage, first in sites and then in gate width, whose delay ratio is at most 0.9
at both corners and whose other rows stay at least 0.02 inside their limits (energy ratio at
most 0.83, delay mismatch at most 0.08, slew mismatch at most 0.13). Beyond that point every
extra unit costs input capacitance, which the driving gate pays for and the bench does not
see, and above two units for hfo_buf_6 and 1.5 for hfo_clkbuf_6 it costs a site as well. The margin of 0.02 is twice the move that
the first drawing of hfo_clkbuf_6 made in its match rows (see "After extraction"), and leaves
room for later changes to the wiring.

For hfo_buf_6 this is two units (2.24 / 1.48 um), with a delay ratio of 0.818 and 0.819 and an
energy ratio of 0.804 and 0.803 at typ_1p20V_25C and slow_1p08V_25C, in ten sites. The
1.5-unit stage meets the rows but leads sg13g2_buf_4 by only about 8 %. For hfo_clkbuf_6 the
1.5-unit stage it already had (1.93 / 0.86 um) meets the criterion with a delay ratio of 0.881
and 0.877, so it stays as it is. Its 1.05-unit point fails the delay row, and the larger
stages take an eleventh site. The widest stages would also pass sg13g2_buf_8's input
capacitance. A trial redraw at 2.9 units gave 9.22 fF for hfo_clkbuf_6 in its typical Liberty,
against 8.57 fF for sg13g2_buf_8 in the kit's typical Liberty, whose input stage is three kit
units (5.58 um of gate).

After extraction
----------------

``signoff run signoff/hfo.toml`` on 2026-12-19 drew hfo_clkbuf_6 in ten sites (18.144 um2,
against a goal of 21.7728 um2) and ran the bench on its extracted netlist:

==============  ==============  =============
corner          delay mismatch  slew mismatch
==============  ==============  =============
typ_1p20V_25C   0.0121          0.0149
slow_1p08V_25C  0.0093          0.0007
==============  ==============  =============

Before the cell was drawn, ``signoff sim ... --schematic`` on the same lines gave 0.0005 and
0.0251 at typ_1p20V_25C and 0.0023 and 0.0078 at slow_1p08V_25C, so the layout moved each
figure by about 0.01 and both stay far inside their rows. hfo_buf_6 takes ten sites as well.

After hfo_buf_6 was redrawn with its two-unit input stage, the signoff run of ``make test`` on
2026-12-20 gave these figures for the inbetween rows (the match rows of hfo_clkbuf_6 are those
above, since that cell did not change):

==============  ===================  ====================  ======================  =======================
corner          buf_6 delay ratio    buf_6 energy ratio    clkbuf_6 delay ratio    clkbuf_6 energy ratio
==============  ===================  ====================  ======================  =======================
typ_1p20V_25C   0.8182               0.8036                0.8807                  0.7018
slow_1p08V_25C  0.8186               0.8033                0.8766                  0.6980
==============  ===================  ====================  ======================  =======================

hfo_buf_6 took 112.9 ps and 116.7 ps (rise and fall) at typ_1p20V_25C and 168.2 ps and 175.9 ps
at slow_1p08V_25C, and its typical Liberty now gives an input capacitance of 7.00 fF (5.60 fF
before). One run of the bench takes about 25 s a corner with ``signoff sim`` on two cores, and
the four kit cells alone take 8 s of ngspice at typ_1p20V_25C and 11 s at slow_1p08V_25C.

The model then came to count the inner node's wiring in its objective (Cell generator, section
Model), which shortened both buffers' inner-node gate bars and moved their drawings. The
signoff run of ``make test`` at 38bcea9 on 2026-12-20 gave, with both changes in:

==============  ===================  ====================  ======================  =======================
corner          buf_6 delay ratio    buf_6 energy ratio    clkbuf_6 delay ratio    clkbuf_6 energy ratio
==============  ===================  ====================  ======================  =======================
typ_1p20V_25C   0.7806               0.7249                0.8581                  0.6776
slow_1p08V_25C  0.7769               0.7218                0.8512                  0.6720
==============  ===================  ====================  ======================  =======================

hfo_clkbuf_6's delay mismatch was 0.0103 and 0.0068 and its slew mismatch 0.0155 and 0.0001
(typ_1p20V_25C and slow_1p08V_25C). The typical Liberty gives input capacitances of 6.41 fF for
hfo_buf_6 and 4.66 fF for hfo_clkbuf_6 (``doc/reports/char.txt``).

Cross-check
-----------

``tests/test_clkbuf.py`` runs the bench at typ_1p20V_25C on the chosen sizes and on a buffer
whose edges differ by about a fifth (1.40 / 1.40 um and 6.69 / 4.475 um). For each, it runs two
single-edge decks and reads their delays and slews from the written waveforms. The delay
mismatch must agree within 0.02 and the slew mismatch within 0.03, and each of the four values
in ``delays.txt`` must agree within 5 % with the single-edge runs, which fails for a swapped
edge on the skewed buffer. The test prints the figures it compares. On 2026-12-19 we ran::

    PDK=ihp-sg13g2 build/venv/bin/python -m pytest -q -s tests/test_clkbuf.py -k single_edges

=======  ==============  ======  ============
buffer   figure          bench   single edges
=======  ==============  ======  ============
chosen   delay mismatch  0.0005  0.0003
chosen   slew mismatch   0.0251  0.0251
skewed   delay mismatch  0.2176  0.2175
skewed   slew mismatch   0.1191  0.1192
=======  ==============  ======  ============

=======  ===============  ===============  ===============  ===============
buffer   rise delay (ps)  fall delay (ps)  rise slew (ps)   fall slew (ps)
=======  ===============  ===============  ===============  ===============
chosen   125.70 / 125.72  125.76 / 125.76  66.85 / 66.85    65.20 / 65.19
skewed   109.42 / 109.43  136.13 / 136.13  69.23 / 69.23    61.45 / 61.44
=======  ===============  ===============  ===============  ===============

Each entry of the second table is bench / single edge. These runs used the clkbuf_6 lines
before they joined ``benches/skew.sp``; the test now runs the joined deck with both cells.
