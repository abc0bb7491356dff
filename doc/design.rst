Cell generator
==============

Each cell starts as a CDL subcircuit in ``cells/``. ``hfo model CELL`` reads it with the kit
template and writes a CP-SAT model in CP-SAT's text format to ``build/models/CELL.txt``.
``solver/cpsat.py`` solves it with one worker, seed 1 and a budget of 100,000 conflicts, and
``hfo draw CELL`` decodes the answer by variable name into ``build/gds/CELL.gds``,
``build/lef/CELL.lef`` and a short report in ``build/reports/CELL.toml``.

Kit template
------------

``hfo template`` writes ``tech/sg13g2_template.toml`` from the kit's stdcell LEF and GDS
(sg13g2_inv_1, sg13g2_inv_4 and sg13g2_buf_8), the KLayout layer properties, the DRC deck's
rule values and the ORFS platform's Metal2 tracks. The three cells must agree on every row
fact except the side overhang of pSD, which the kit varies (70 nm on the inverters, 160 and
240 nm on sg13g2_buf_8); the template keeps the smallest. lef21 rejects PROPERTYDEFINITIONS,
PROPERTY, ANTENNAMODEL and NETEXPR, so those statements are dropped before parsing and counted
in ``build/template/report.txt``. The committed template is checked against a fresh one by
signoff's rebuilt check.

Cell frame
----------

The row and the rules set the range in which each device row may sit, and the model places
the rows within it along with the columns and Metal1 spans:

=====================  ==============================================  =======
item                   set by                                          value
=====================  ==============================================  =======
NMOS Activ             pSD_j to both pSD areas, NW_d to the NWell      0.48 to 1.44 um
PMOS Activ             NW_c into the NWell, pSD_i inside the pSD       2.06 to 3.30 um
largest NMOS finger    the NMOS range                                  0.96 um
largest PMOS finger    the PMOS range                                  1.24 um
bar height             V1_a plus V1_c on both sides                    0.21 um
strap width            Cnt_a plus M1_c1 on both sides                  0.26 um
=====================  ==============================================  =======

A device is folded into at least its ``ng`` fingers, and into more while a finger is taller
than the row allows or off the 5 nm grid. A finger must also be at least 0.30 um wide (Cnt_a
and Cnt_c on both sides) to hold a contact. Each gate column carries a PMOS finger, an NMOS
finger or both on one poly stripe, which stops at the spine on the side it does not serve. The middle channel holds three Metal1 bars: the output's lower bar
over the NMOS drains, the input bar A over a poly spine that joins the stripes, and the
output's upper bar over the PMOS drains. A vertical output strap (the join) links the two
output bars beside the A bar. Supply straps that pass under an output bar are cut short and
keep at least one contact.

Model
-----

The variables are the gate stripe positions, the devices each column carries, the drain side
of every finger, sharing or a break between neighbouring columns in each row, the heights of the two device rows and of the
lower output bar, and the
left and right ends of the bars, the spine and the join. Coordinates count 5 nm grid steps.
Each constraint is named after the rule it comes from, as the kit's deck names its checks:

- contacted pitch (Gat_a, 2 Cnt_f, Cnt_a) where diffusion is shared, and a break of Act_b
  with a full contact on both sides otherwise;
- Gat_b between every pair of neighbouring stripes, whatever their nets;
- Gat_d and Cnt_e between the spine, its gate contacts and both diffusions;
- M1_b between the A bar and the join, between the A bar and the straps of both rows, and
  between short supply straps and the output bars;
- pin access: at each of the seven site phases (0.48 um sites against the 0.42 um Metal2
  tracks from x = 0), A and the output each hold two tracks with a via enclosed by V1_c1;
- cell edges: device Activ, poly and signal Metal1 keep half their spacing rule inside the
  cell (Activ also keeps pSD_c inside the 70 nm pSD overhang), while wells, pSD, ties and
  rails run past or up to the sides as the kit draws them.

The objective is one weighted sum: the width in sites times a weight, plus the output's
drain diffusion area and the Metal1 area of its straps over diffusion and its two bars. The
weight is a power of ten above the largest second term, so the proven lower bound on width
is the best bound divided by the weight, rounded down.

Drawn cells
-----------

================  =====  =====  =========  ==================  ============================
cell              sites  bound  area um2   smallest poly gap   held by
================  =====  =====  =========  ==================  ============================
hfo_inv_3         5      5      9.072      380 nm              contacted pitch, not Gat_b
hfo_invhs_4       6      6      10.886     380 nm              contacted pitch, not Gat_b
================  =====  =====  =========  ==================  ============================

The figures come from ``make`` and ``hfo report`` on 2026-12-19 (``build/reports/``).
hfo_inv_3 meets its goal of five sites, one less than sg13g2_inv_4. hfo_invhs_4 has four PMOS
fingers and one NMOS finger (``doc/sizing_invhs_4.rst``) and is as wide as sg13g2_inv_4.

Checks of our own
-----------------

``hfo enumerate CELL`` lists every assignment of fingers to columns, drain sides and sharing
for a single-stage cell, works out each one's width with its own arithmetic from the same rule
values (it shares no code with the model emitter), and fails unless its narrowest width equals
the solver's. ``make test`` runs it on hfo_inv_3 (1,024 assignments, 5 sites) and hfo_invhs_4
(8,192 assignments, 6 sites); both agree. ``tests/enumerate.rs`` feeds it a hand-made answer
one site wide, which must be reported as a disagreement.

``hfo pins CELL`` reads the drawn LEF and counts, at each of the seven site phases, the Metal2
tracks that can drop a via with its enclosure on each signal pin. Fewer than two at any phase
fails. On 2026-12-19 hfo_inv_3 held 2 to 3 tracks per phase on Y and 2 on A, and hfo_invhs_4
2 to 3 on both.

Note that on the contacted pitch two stripes are 380 nm apart and the spine joins them, so
Gat_b (180 nm) holds no gap in hfo_inv_3. The fault no_poly_spacing, which drops the Gat_b
constraints from the emitter, therefore draws the same cell and is not caught by drc. It stays
in ``signoff/hfo.toml`` and is listed in ``signoff/pending`` with these gaps.
