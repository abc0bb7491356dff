Cell generator
==============

Each cell starts as a CDL subcircuit in ``cells/``. ``hfo model CELL`` reads it with the kit
template and writes a CP-SAT model in CP-SAT's text format to ``build/models/CELL.txt``.
``solver/cpsat.py`` solves it with one worker, seed 1 and a budget of 100,000 conflicts, and
``hfo draw CELL`` decodes the answer by variable name into ``build/gds/CELL.gds``,
``build/lef/CELL.lef`` and a short report in ``build/reports/CELL.toml``. ``make views`` copies
the LEF files and the template over the committed ones and writes the summaries in
``doc/reports/``, and signoff's rebuilt check holds all of them equal to a fresh build.

The CDL reader takes lengths with a unit only (``2.22u``, ``130n``), because a bare number
would be metres. It refuses a device wider than 100 um or with more than 64 fingers before
anything is allocated, and folding refuses more than 64 fingers as well. The solver refuses a
model without an objective and an answer whose bound is 0, and it records the model's sha256
in the answer. ``hfo draw`` compares that hash and the number of values with the model it
draws, so an answer cannot be drawn as another cell. GDS is written with fixed dates
(1970-01-01), so two builds of a cell are identical byte for byte.

Kit template
------------

``hfo template`` writes ``build/tech/sg13g2_template.toml`` from the kit's stdcell LEF and GDS
(sg13g2_inv_1, sg13g2_inv_4 and sg13g2_buf_8), the KLayout layer properties, the DRC deck's
rule values and the ORFS platform's Metal2 tracks. The three cells must agree on every row
fact except the side overhang of pSD, which the kit varies (70 nm on the inverters, 160 and
240 nm on sg13g2_buf_8), and the template keeps the smallest. lef21 rejects PROPERTYDEFINITIONS,
PROPERTY, ANTENNAMODEL and NETEXPR, so those statements are blanked in a copy before parsing
and counted in ``build/template/report.txt``. Our own LEF files carry ANTENNAMODEL as well, so
``hfo pins`` reads them through the same cleaner. The layer properties are read with roxmltree.

Cell frame
----------

The row and the rules set the range in which each device row may sit, and the model places
the rows within it along with the columns and Metal1 spans:

=====================  ==============================================  ===============
item                   set by                                          value
=====================  ==============================================  ===============
NMOS Activ             pSD_j to both pSD areas, NW_d to the NWell      0.48 to 1.44 um
PMOS Activ             NW_c into the NWell, pSD_i inside the pSD       2.06 to 3.30 um
largest NMOS finger    the NMOS range                                  0.96 um
largest PMOS finger    the PMOS range                                  1.24 um
bar height             V1_a plus V1_c on both sides                    0.21 um
strap width            Cnt_a plus M1_c1 on both sides                  0.26 um
=====================  ==============================================  ===============

A cell is a chain of inverter stages, read from the CDL by following each stage's output to
the next stage's gates. An inverter has one stage and a buffer two, and the stages take
neighbouring columns in chain order. A device is folded into at least its ``ng`` fingers, and
into more while a finger is taller than the row allows or off the 5 nm grid. A finger must
also be at least 0.30 um wide (Cnt_a and Cnt_c on both sides) to hold a contact. Each gate
column carries a PMOS finger, an NMOS finger or both on one poly stripe, which stops at its
stage's spine on the side it does not serve.

Three Metal1 tracks run along the middle channel. The lower track carries each stage's output
over its NMOS drains and the upper track over its PMOS drains, stage after stage. The middle
track carries each stage's gate bar over a poly spine that joins the stage's stripes. A
vertical strap (the join) links a stage's lower and upper output bars and crosses the middle
track, where it starts the next stage's gate bar, so in a buffer the inner node runs from the
first stage's drains to the second stage's gate contacts. The last join stands alone at the
end. Supply straps that pass under an output bar are cut short and keep at least one contact.
Diffusion is shared between the stages only where both sides are a supply, and where the two
stages' fingers differ in height the taller one's extra Activ keeps Gat_d from the shorter
stripe.

Model
-----

The variables are the gate stripe positions, the devices each column carries, the drain side
of every finger, sharing or a break between neighbouring columns in each row, the heights of the two device rows and of the
lower output bar, and the
left and right ends of the bars, the spine and the join. Coordinates count 5 nm grid steps.
Each constraint is named after the rule it comes from, as the kit's deck names its checks:

- contacted pitch (Gat_a, 2 Cnt_f, Cnt_a) where diffusion is shared, and a break of Act_b
  with a full contact on both sides otherwise;
- Gat_b between every pair of neighbouring stripes, whatever their nets, and between one
  stage's spine and the next stage's spine and stripes;
- Gat_d and Cnt_e between the spine, its gate contacts and both diffusions;
- M1_b between the stages along each track, between each gate bar and its stage's join,
  between the middle track and the straps of both rows, and between short supply straps and
  the output bars;
- pin access: at each of the seven site phases (0.48 um sites against the 0.42 um Metal2
  tracks from x = 0), A and the output each hold two tracks with a via enclosed by V1_c1;
- cell edges: device Activ, poly and signal Metal1 keep half their spacing rule inside the
  cell (Activ also keeps pSD_c inside the 70 nm pSD overhang), while wells, pSD, ties and
  rails run past or up to the sides as the kit draws them.

The objective is one weighted sum: the width in sites times a weight, plus the drain
diffusion area and Metal1 area of every stage's output. For each stage this is its drains,
their straps and its two bars, and for a buffer's inner node also the gate bar of the next
stage. The weight is a power of ten above the largest second term, so the proven lower bound
on width is the best bound divided by the weight, rounded down. The bars on one track never
overlap, so each of the three tracks adds at most its bar height times the cell's extent to
that largest term, and the weight stays at 10^8 for all four cells.

At first only the last stage's output was counted, and nothing kept the inner node's gate bar
short. In hfo_buf_6 it ran 2.3 um along the middle track between the two bars of X, and the
extraction gave 1.21 fF between X and net1 against 0.42 fF in hfo_clkbuf_6. With the inner
node counted, the bar is 0.40 to 0.41 um long in both buffers, the widths and bounds are
unchanged, and the single-stage models are the same as before. Before and after, from
``make`` at 9537002 and at 6eaaf9f (the coupling is the sum of the C elements between X and net1 in the extracted
netlist, and the typical-corner figures are at a 0.174 ns input slew and the fourth load,
0.318 pF for hfo_buf_6 and 0.352 pF for hfo_clkbuf_6):

==============  ================  ===================  ===================  ==================  ==================
cell            X to net1 (fF)    rise delay (ps)      fall delay (ps)      rise energy (fJ)    fall energy (fJ)
==============  ================  ===================  ===================  ==================  ==================
hfo_buf_6       1.21 to 0.36      283.1 to 276.4       268.0 to 260.0       23.04 to 20.78      31.37 to 28.26
hfo_clkbuf_6    0.42 to 0.28      289.3 to 285.7       286.7 to 283.1       20.25 to 20.03      28.38 to 27.11
==============  ================  ===================  ===================  ==================  ==================

The inner node of hfo_buf_6 also lost 0.34 fF to A, because the input stage's bars got shorter.

Drawn cells
-----------

.. quoted from doc/reports/cells.txt

::

    # written by make views (hfo report)
    cell            sites  bound       um2  poly gap   gate um2   diff um2  rule
    hfo_inv_3           5      5    9.0720       380     0.7254     1.3392  the contacted pitch (Gat_a + 2 Cnt_f + Cnt_a), above Gat_b = 180 nm
    hfo_buf_6          10     10   18.1440       180     0.4836     2.1204  Gat_b
    hfo_clkbuf_6       10     10   18.1440       180     0.3627     2.1204  Gat_b
    hfo_invhs_4         6      6   10.8864       380     0.7228     1.1464  the contacted pitch (Gat_a + 2 Cnt_f + Cnt_a), above Gat_b = 180 nm
    cells more than one site above their proven bound: none

The figures are those of ``doc/reports/cells.txt``, which ``make views`` writes from
``hfo report``. hfo_inv_3 meets its goal of five sites, one less than sg13g2_inv_4. hfo_invhs_4
has four PMOS fingers and one NMOS finger (hfo_invhs_4 sizing, section Choice) and is as wide
as sg13g2_inv_4. hfo_buf_6 and hfo_clkbuf_6 each have two columns in the input stage and six
in the output stage, and take ten sites against their goal of twelve (sg13g2_buf_8 has
thirteen). Their sizes are given in hfo_buf_6 and hfo_clkbuf_6 sizing, sections hfo_buf_6
input stage and Choice.

Antenna areas
-------------

Each LEF gives the input's ANTENNAGATEAREA and the output's ANTENNADIFFAREA on Metal1, as the
kit's LEF does. ``hfo draw`` works both out from the drawn shapes. The gate area is GatPoly
over Activ on the poly that the input's contacts reach, and the diffusion area is Activ outside
GatPoly on the diffusion that the output's contacts reach. For hfo_inv_3 the gate area is
3 x (1.12 + 0.74) x 0.13 = 0.7254 um2, and the drain is one shared gap of 0.38 um and one end
of 0.34 um in both rows, (1.12 + 0.74) x 0.72 = 1.3392 um2. ``tests/antenna.rs`` holds a
hand-placed hfo_inv_3 to both figures.

The gate and diffusion areas of every drawn cell are the ``gate um2`` and ``diff um2`` columns
of the report quoted under Drawn cells.

Output area per unit drive
--------------------------

The output's drain diffusion and Metal1 are charged on every edge, so we compare them per unit
drive with the kit's cells that the plan names as neighbours. ``hfo outputs`` reads each cell's
GDS and its CDL, takes the Metal1 connected to the output's label, the contacts under it and the
Activ outside GatPoly that they reach, and ``make views`` writes the table to
``doc/reports/outputs.txt``. The kit's cells are read from its own GDS and CDL in the same way.

.. quoted from doc/reports/outputs.txt

::

    # written by make views (hfo outputs)
    cell           drive output  drain um2  per drive  Metal1 um2  per drive
    hfo_inv_3          3      Y     1.3392     0.4464      1.5438     0.5146
    hfo_buf_6          6      X     2.1204     0.3534      2.4012     0.4002
    hfo_clkbuf_6       6      X     2.1204     0.3534      1.9166     0.3194
    hfo_invhs_4        4      Y     1.1464     0.2866      1.0592     0.2648
    sg13g2_inv_2       2      Y     0.7068     0.3534      0.7690     0.3845
    sg13g2_inv_4       4      Y     1.4136     0.3534      1.5183     0.3796
    sg13g2_buf_4       4      X     1.4136     0.3534      1.4871     0.3718
    sg13g2_buf_8       8      X     2.8272     0.3534      2.7077     0.3385

Every kit cell has an even number of output fingers, so each drain is a shared gap of 0.38 um
that serves two fingers, and the drain comes to 0.3534 um2 per unit drive. The buffers' output
fingers pair up the same way. hfo_inv_3 has three fingers, so one drain stands alone at the
cell edge with its 0.34 um end, and its drain is 0.4464 um2 per unit drive, 1.26 times the
kit's. Its Metal1 per unit drive is also the largest of the table. ``tests/output_area.rs`` holds
hfo_inv_3's drain to (1.12 + 0.74) x (0.38 + 0.34) = 1.3392 um2 and sg13g2_inv_2's to
(1.12 + 0.74) x 0.38 = 0.7068 um2.

Checks of our own
-----------------

``hfo enumerate CELL`` lists every assignment of fingers to columns, drain sides and sharing
for a single-stage cell, works out each one's width with its own arithmetic from the same rule
values (it shares no code with the model emitter), and fails unless its narrowest width equals
the solver's. ``make test`` runs it on hfo_inv_3 (1,024 assignments, 5 sites) and hfo_invhs_4
(8,192 assignments, 6 sites); both agree. ``tests/enumerate.rs`` feeds it a hand-made answer
one site wide, which must be reported as a disagreement.

``hfo pins CELL`` reads the drawn LEF and counts, at each of the seven site phases, the Metal2
tracks that can drop a via with its enclosure on each signal port of the CDL. A port without a
pin, a pin that is not a port, and fewer than two tracks at any phase each fail. In
``doc/reports/pins.txt`` every input holds exactly 2 tracks at each phase, hfo_inv_3's Y and
hfo_invhs_4's Y hold 2 to 3, and the buffers' X holds 5.

Note that on the contacted pitch two stripes are 380 nm apart and a spine joins each stage's
stripes, so Gat_b can only bind between the spines of two stages. It does in both buffers,
whose input spine ends exactly 180 nm before the inner-node spine. The fault no_poly_spacing,
which drops the Gat_b constraints from the emitter, lets the solver bring the poly of both
buffers 35 nm apart (the patch applied in a copy at 6eaaf9f, each cell solved and drawn), and
drc fails on it. The single-stage cells come out unchanged under the fault.

Seeds
-----

With one worker, CP-SAT's random seed alone gives the seed-1 answer again, so ``make
probe-seeds`` solves every drawn cell with ``--randomize`` (randomize_search, and variables and
presolve constraints in permuted order) at seeds 2 to 6. It draws each answer, runs signoff's
drc, lvs, lef, abutment and original checks on the drawings (``tests/seed_probe.sh``), and
fails a seed whose drawing has the same shapes as the seed-1 drawing (``tests/seed_compare.py``,
with KLayout). The two rules the model first left out, pSD_i and pSD_j around the gates and
M1_b between the middle track and the device straps, showed in ordinary drc runs once the
device rows were free to move.

``make probe-seeds`` on 2026-12-20 at 38bcea9 gave, for each seed, the number of
solution values that moved and whether the drawing moved:

======  ====================  ====================  ====================  ====================
seed    hfo_inv_3 (536)       hfo_invhs_4 (615)     hfo_buf_6 (970)       hfo_clkbuf_6 (970)
======  ====================  ====================  ====================  ====================
2       47, moved             30, moved             38, **same**          54, moved
3       53, moved             4, **same**           42, **same**          60, moved
4       53, moved             0, **same**           36, **same**          59, moved
5       53, moved             25, moved             42, **same**          46, moved
6       48, moved             8, **same**           30, **same**          46, moved
======  ====================  ====================  ====================  ====================

Every drawing passed drc, lvs, lef, abutment and original, but the probe fails for hfo_buf_6 at
every seed and for hfo_invhs_4 at seeds 3, 4 and 6. In those answers only pin access choices
moved (``pin_*`` variables), which place no shape. No seed found another drawing of these two cells at the same objective,
and we have not shown whether one exists. Both stand in ``signoff/pending`` as listed misses
(plan:probe:hfo_buf_6 and plan:probe:hfo_invhs_4).
