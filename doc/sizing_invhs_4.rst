hfo_invhs_4 sizing
==================

hfo_invhs_4 is the skewed inverter of the word-line driver. Its PMOS is strong and its NMOS
weak, so the DC trip point sits toward VDD and a falling input from the decoder switches it
early. We chose 4.96 um of PMOS in four fingers of 1.24 um and 0.60 um of NMOS in one finger,
all with L = 0.13 um (sg13_lv_pmos and sg13_lv_nmos). The cell is six sites wide, the same as
sg13g2_inv_4.

Specification rows
------------------

============  ===================================  =======  =======================================
row           figure                               limit    meaning
============  ===================================  =======  =======================================
invhs_4_trip  skew.hfo_invhs_4_trip                >= 0.53  input voltage where Vout = Vin, over VDD
invhs_4_skew  skew.hfo_invhs_4_rise_over_fall      <= 0.8   output-rising over output-falling delay
============  ===================================  =======  =======================================

Both rows must hold at typ_1p20V_25C (mos_tt, 1.20 V, 25 C) and slow_1p08V_25C (mos_ss,
1.08 V, 25 C) on the extracted cell.

Bench
-----

``benches/skew.sp`` measures both rows. A DC sweep of the input gives the trip point. A
transient with 60 fF on Y gives the output-falling and output-rising delays, each from 50 % of
the input to 50 % of the output, and the figure is their ratio. The deck prints only the two
figures and writes the delays to ``delays.txt`` in its run folder.

The kit's Liberty measures slew from 20 % to 80 % of the swing, so we read the row's 50 ps
ramp as a Liberty slew of 50 ps, which is a linear ramp of 83.3 ps from rail to rail. The
study also runs every size with a 50 ps ramp from rail to rail, and the choice is taken on
the worse of the two.

Finger limits
-------------

The generator's frame bounds each finger. pSD_i (0.30 um of pSD around a PMOS gate) and the
well tie leave PMOS fingers up to 1.24 um, and pSD_j and the substrate tie leave NMOS fingers
up to 0.96 um. A finger narrower than 0.30 um (Cnt_a and Cnt_c on both sides) cannot be
contacted. The kit's models take the finger width from w / ng, so the study runs every size
with the fingers it is drawn with: the fewest, at most four, that keep each finger within
these limits. Four PMOS fingers therefore reach at most 4.96 um.

Study
-----

``benches/sizing/sweep_invhs_4.py`` runs the bench on the schematic over four PMOS and eight
NMOS totals at both corners, one single-threaded ngspice process per corner, changing the
widths and finger counts between points with ``alterparam`` and ``reset``. The tables come
from this command, run on 2026-12-19 from the project root (31 s)::

    PDK=ihp-sg13g2 build/venv/bin/python -m benches.sizing.sweep_invhs_4

Each entry is trip / rise over fall at the Liberty slew of 50 ps.

typ_1p20V_25C:

==========  =======  ==============  ==============  ==============  ==============
NMOS (um)   fingers  PMOS 4.48       PMOS 4.68       PMOS 4.88       PMOS 4.96
==========  =======  ==============  ==============  ==============  ==============
0.60        1        0.568 / 0.327   0.570 / 0.317   0.571 / 0.308   0.572 / 0.305
0.80        1        0.555 / 0.428   0.557 / 0.415   0.559 / 0.404   0.560 / 0.400
1.00        2        0.549 / 0.502   0.551 / 0.487   0.553 / 0.474   0.554 / 0.469
1.20        2        0.542 / 0.587   0.543 / 0.570   0.545 / 0.554   0.546 / 0.548
1.60        2        0.528 / 0.747   0.530 / 0.725   0.532 / 0.705   0.533 / 0.697
2.00        4        0.523 / 0.857   0.524 / 0.832   0.526 / 0.809   0.527 / 0.800
2.40        3        0.512 / 0.995   0.514 / 0.966   0.516 / 0.940   0.517 / 0.930
2.96        4        0.505 / 1.134   0.506 / 1.101   0.508 / 1.071   0.509 / 1.060
==========  =======  ==============  ==============  ==============  ==============

slow_1p08V_25C:

==========  =======  ==============  ==============  ==============  ==============
NMOS (um)   fingers  PMOS 4.48       PMOS 4.68       PMOS 4.88       PMOS 4.96
==========  =======  ==============  ==============  ==============  ==============
0.60        1        0.544 / 0.301   0.545 / 0.291   0.546 / 0.282   0.546 / 0.279
0.80        1        0.534 / 0.403   0.536 / 0.390   0.537 / 0.378   0.537 / 0.374
1.00        2        0.533 / 0.471   0.534 / 0.456   0.535 / 0.442   0.535 / 0.436
1.20        2        0.527 / 0.559   0.528 / 0.541   0.529 / 0.524   0.530 / 0.518
1.60        2        0.517 / 0.728   0.518 / 0.705   0.520 / 0.683   0.520 / 0.675
2.00        4        0.516 / 0.836   0.517 / 0.809   0.518 / 0.785   0.519 / 0.775
2.40        3        0.507 / 0.997   0.508 / 0.965   0.510 / 0.936   0.510 / 0.925
2.96        4        0.503 / 1.152   0.504 / 1.115   0.505 / 1.082   0.506 / 1.069
==========  =======  ==============  ==============  ==============  ==============

Choice
------

We aimed for a trip of at least 0.54 and a ratio of at most 0.70, each the worst of both
corners and both ramp readings, and took the strongest NMOS that meets both with a PMOS the
row takes. Only 0.60 um does: 0.80 um gives a slow trip of 0.537, which meets the row but not
our margin. Among equal NMOS widths the script takes the gate width nearest the kit inv_4's.

======================  ==============  =====  ============  =========  =========
sizes (um)              corner          trip   rise / fall   fall (ps)  rise (ps)
======================  ==============  =====  ============  =========  =========
kit inv_4, 4.48 / 2.96  typ_1p20V_25C   0.505  1.134         62.1       70.5
kit inv_4, 4.48 / 2.96  slow_1p08V_25C  0.503  1.152         87.8       101.1
chosen, 4.96 / 0.60     typ_1p20V_25C   0.572  0.305         211.2      64.4
chosen, 4.96 / 0.60     slow_1p08V_25C  0.546  0.279         326.5      91.1
======================  ==============  =====  ============  =========  =========

The falling output pays for the skew: at 60 fF it is 3.4 times slower than the kit inv_4's at
typ_1p20V_25C. The rising output, which selects a word line, is 9 % faster, and the input
gate width is 5.56 um against 7.44 um. A stacked weak NMOS was not considered, because the
single-stage generator draws no stacks.

The slow edge
-------------

The weak NMOS makes the falling output slow: at 90 fF the extracted cell falls in 293 ps with a
350 ps slew at typ_1p20V_25C, and its max_capacitance, set by that edge, is 0.2961 pF, where
the same slew rule gives hfo_inv_3 0.8997 pF (Characterisation, section max_capacitance). A
wider NMOS buys the edge back at the cost of trip margin.
``benches/sizing/slow_edge_invhs_4.py`` characterises the schematic with three NMOS widths
using ``hfo char`` (the limit run and both grids), and reads the tables at a 50 ps slew. It
was run on 2026-12-20 from the project root (1 min 47 s). The trip points come from the study
above (the PMOS 4.96 um column at slow_1p08V_25C).

=========  ==============  ===========  ===================  ===================  ===================
NMOS (um)  max_cap (pF)    slow trip    fall 60 fF (ps)      fall 90 fF (ps)      fall slew 90 fF (ps)
=========  ==============  ===========  ===================  ===================  ===================
0.60       0.4265          0.546        211.1 / 326.4        294.5 / 458.7        347.8 / 543.5
0.80       0.5899          0.537        161.7 / 245.6        222.8 / 341.8        254.7 / 394.5
1.00       0.6989          0.535        137.9 / 210.4        188.5 / 291.1        211.9 / 333.1
=========  ==============  ===========  ===================  ===================  ===================

Each pair is typ_1p20V_25C / slow_1p08V_25C. The rising output, which selects a word line, is
64 ps at 60 fF for all three. The 0.60 um figures agree with the study's own runs (211.1 against
211.2 ps) and with the extracted cell (294.5 against 293.1 ps at 90 fF).

We keep 0.60 um. The trip point has a locked row, and 0.80 um would leave 0.007 VDD of margin
over its 0.53 at the slow corner, against 0.016 VDD now. The falling output is the reset edge of
the line driver, for which no row sets a limit. In the central stage of the demonstrator block
hfo_invhs_4 drives a word line itself: 34 fF of extracted wire and the 105 fF of 128 bit cells'
gates, about 140 fF, within its 0.2961 pF. The block's access study measures that reset at
738 ps from EN at the typical corner, against 441 ps in the kit_low variant, whose drivers are
sg13g2_inv_4 (Demonstrator block wldec, section Results).

After extraction
----------------

``signoff run signoff/hfo.toml`` on 2026-12-19 simulated the bench on the extracted cell:

==============  ======  ============
corner          trip    rise / fall
==============  ======  ============
typ_1p20V_25C   0.5719  0.3055
slow_1p08V_25C  0.5463  0.2795
==============  ======  ============

Cross-check
-----------

``tests/test_skew.py`` compares each figure at typ_1p20V_25C with a second simulation of the
schematic in ``cells/hfo_invhs_4.cdl``. The trip from the DC sweep must agree within 0.01 VDD
with the crossing of Vout and Vin on a 20 us input ramp, and must be above 0.53. The ratio
must agree within 5 % with the delays of two single-edge runs, read from their waveforms, and
must be below 1, so a swapped ratio or a trip reported as 1 - trip fails.
