Demonstrator block wldec
========================

wldec is a 3-to-8 word-line decoder in the style of the reset read path of the article
"BiCMOS Memory Circuits" (sections SRAM Basics, Predecoder Circuits and Word-Line
Decoder/Driver). The address bits are buffered to true and complement predecode lines, eight
kit NAND4 gates each combine three predecode lines with the enable, and each NAND output
drives a line driver that feeds one word line. The enable times both edges of an access: its
rise selects a word line and its fall resets every line, so it goes through our clock cells.
The word line's rising edge is the critical one, and the line driver starts with
hfo_invhs_4, whose trip point is skewed towards VDD as in the article's word-line driver.

The block is built in three variants with the same netlist, floorplan, pins and word lines.
``hfo`` uses our cells, and ``kit_low`` and ``kit_high`` replace each of our cells with its lower
or higher kit neighbour, so that the access figures below compare what the cells give a
decoder. ORFS places and routes all three, and the ``hfo`` variant is the block that
signoff's routed check judges. The netlist is the central stage, built from the four central
cells.

Ports
-----

==========  =========  ===========================================================
port        direction  pin
==========  =========  ===========================================================
A[2:0]      input      Metal3, left edge, at y = 30.24, 40.32 and 50.40 um
EN          input      Metal3, left edge, at y = 60.48 um
WL[7:0]     output     Metal2, top edge, straight above its line driver
==========  =========  ===========================================================

Word line k is selected when A equals k and EN is high.

Cells and roles
---------------

``block/wldec/netlist.py`` writes the netlist (``build/wldec/hfo/wldec.v``) from the cells that
``cells/plan.toml`` marks as drawn, so the block always uses exactly the drawn cells. Each role
takes the first drawn cell of its list:

======================  ==============================  =========  ============
role                    cells, first drawn wins         instances  central stage
======================  ==============================  =========  ============
true predecode line     hfo_buf_3, hfo_buf_6            pre_t0..2  hfo_buf_6
complement predecode    hfo_inv_3                       pre_c0..2  hfo_inv_3
enable                  hfo_clkbuf_3 into hfo_clkbuf_6  en_buf1..  hfo_clkbuf_6
row select              sg13g2_nand4_1 (kit)            sel0..7    sg13g2_nand4_1
line driver             hfo_invhs_4                     drv0..7    hfo_invhs_4
======================  ==============================  =========  ============

Each predecode line drives four NAND inputs, and the enable drives all eight. Every drawn
clock buffer joins the enable chain, so a drawn hfo_clkbuf_3 goes in front of hfo_clkbuf_6.
The generator stops with an error when a drawn cell of ours has no role, because signoff's
routed check needs every drawn cell in the block. The roles of the cells drawn after the
central four (the larger inverters and buffers in the line drivers) are not written yet.

With ``--variant kit_low`` or ``--variant kit_high`` the generator writes the same netlist
with every cell of ours replaced by the first or the last kit neighbour that
``cells/plan.toml`` gives it. Our skewed inverter has the one neighbour sg13g2_inv_4, and a
clock buffer has the plain buffers of its drive as neighbours:

==============  ==============  ==============
hfo             kit_low         kit_high
==============  ==============  ==============
hfo_buf_6       sg13g2_buf_4    sg13g2_buf_8
hfo_inv_3       sg13g2_inv_2    sg13g2_inv_4
hfo_clkbuf_6    sg13g2_buf_4    sg13g2_buf_8
hfo_invhs_4     sg13g2_inv_4    sg13g2_inv_4
==============  ==============  ==============

A kit variant at drive 1 would leave the sizing to repair_design, which mends slew and
capacitance but does not size for speed, so the comparison would show the sizing and not the
cells (the second design review, case 1). The variants therefore take the neighbour drives.

Word line
---------

The word line stands in for one row of the kit's own SRAM macros. Both figures come from
RM_IHPSG13_1P_256x32_c2_bm_bist in the kit's ``sg13g2_sram`` library, and
``block/wldec/bitcell.py`` reads them again on every ``make wldec-check``
(``doc/reports/wldec_bitcell.txt``):

=======================  ======================================================================
figure                   value and source
=======================  ======================================================================
bit-cell width           2.81 um: RM_IHPSG13_1P_MATRIX_64x64 in the GDS steps 32
                         RM_IHPSG13_1P_COLUMN_64 at 5.62 um, two bit cells each
word-line gates          two sg13_lv_nmos access devices per bit cell (MN2 on LWL, MN3 on RWL),
                         w = 0.3 um, l = 0.13 um, in the CDL's bit cell
stated line              128 bit cells, 359.68 um, with the gates of 128 bit cells (256 access
                         devices) at its far end
=======================  ======================================================================

The gates are the far-end load of the access bench, where they are a capacitor of 105 fF at
each word-line pin. ``benches/wordline_load.sp`` gives that figure at typ_1p20V_25C: it
integrates the charge into the gates of 128 sg13_lv_nmos access devices with a stored 0 and
128 with a stored 1, both on bit lines precharged to VDD, while the line rises from 0 to VDD.
A hand estimate from the model's oxide thickness (2.24 nm) and overlap length (29.4 nm), with
a saturated channel above a 0.4 V threshold on the stored-0 side, gives 103.8 fF, and
``tests/test_access.py`` holds the stated value to both. The load is not set in the SDC,
because repair_design would then buffer the word lines.

Floorplan
---------

The die is 120.96 by 381.78 um. Its height follows the stated line. The core holds 20 rows of
3.78 um, from (17.28, 18.90) to (103.68, 94.50) um, and above it the word lines run on over the
die where the array would sit. The line drivers sit on the bottom row at y = 18.90 um, where
their output via lands about 2 um up, and the word-line pins sit on the top edge, so each line
runs about 361 um on Metal2. Note that a line may be longer than the stated length by up to
one row, and the check allows for that.

A placement blockage covers the core above the drivers' row, from the first driver's left
edge to the last driver's right edge, so that no cell sits under a word line. Without it, in
the first ``kit_high`` run, detailed routing met the predecode cells' pin access under WL[3]
and left that line with four jogs and 363.84 um of Metal2, over the check's allowance; the
DEF of that line is kept as a test case. With the blockage, the logic is placed to the left of
the drivers.

A POST_FLOORPLAN hook places drv0 to drv7 FIRM at x = 34.08 + 6.72 k um, before global
placement, and places WL[k] on Metal2 at x = 35.70 + 6.72 k um. The step of 14 sites is a
multiple of the Metal2 pitch (0.42 um), so each driver's output column lies on a Metal2 track,
and the first driver clears the TopMetal1 stripe of the platform's grid. The input pins are
placed in the same hook, so ORFS skips its pin placement.

ORFS changes the netlist before any late hook: floorplan.tcl runs remove_buffers or
repair_timing with unbuffer, sizeup and swap. A PRE_FLOORPLAN hook therefore sets
dont_touch on every instance of the netlist. global_connect skips dont_touch instances, so
``block/wldec/pdn.tcl`` (the platform's grid) lifts the flag around global_connect and sets
it again.

The ORFS files are ``block/wldec/config.mk``, ``constraint.sdc``, ``pre_floorplan.tcl``,
``post_floorplan.tcl`` and ``pdn.tcl``. ``make wldec`` runs the flow once for each variant,
into ``build/wldec/VARIANT/``, with OR_SEED 1; global placement in ORFS has no seed. Two runs
of the ``hfo`` variant gave the same DEF and netlist. ``HFO_VARIANT`` picks the netlist, and
in the kit variants our cells are loaded but listed in DONT_USE_CELLS, so that repair_design
has only the kit's drives.

Checks
------

``make wldec-check`` runs our two checks on the routed block and writes the reports, and
``make test`` calls it before signoff.

==================  ===========================================================================
check               passes when
==================  ===========================================================================
word lines          in ``6_final.def`` each of WL[0] to WL[7] has between 359.68 um and one row
                    (3.78 um) more of wire on Metal2, no wire on another layer and no via
                    other than Via1 down to its driver
instances           every instance of ``wldec.v`` is in ``6_final.v`` with its cell (instances
                    that the flow inserted are listed apart)
==================  ===========================================================================

A check that cannot read its input fails. The tests in ``tests/test_wldec.py`` run the
word-line check on fixtures in ``tests/cases/wldec/``: a line 0.01 um short, one exactly at the length, one a row
over and one 0.01 um past that, a line partly on Metal4, a missing line, a garbled and a
missing DEF. The instance check is run on a netlist missing drv6, one with pre_c1 as
sg13g2_inv_4, one with an inserted buffer (which passes), an unreadable and a missing file.

``block/wldec/access_report.py`` runs in ``openroad -python`` on the final ODB and the
detailed-routing log. It gives the access points per pin that detailed routing kept, as a mean
over each cell's unique instance patterns, the pins with none, the violations after each
detailed-routing iteration, and it fails if any supply pin was left without a net.

Results
-------

These are the figures of ``make wldec`` and ``make wldec-check`` at the commit that added
this note, from ``doc/reports/wldec_wordlines.txt``, ``wldec_instances.txt`` and
``wldec_access.txt``.

Every word line passes, with 360.96 to 362.94 um on Metal2. Five lines run straight up from
the via on the driver's middle output column. Detailed routing put the vias of WL[1], WL[2]
and WL[5] on the right-hand column (0.42 um over), and those lines jog back to their pin
track on Metal2 (WL[5] passes beside the via stack of the TopMetal1 stripe at x = 68.68 um).
All 23 instances are present with their cells and the flow inserted none.

=================  =====  ===================  ==========================
cell               pin    patterns             access points per pin
=================  =====  ===================  ==========================
hfo_buf_6          A      3                    3.7
hfo_buf_6          X      3                    6.7
hfo_clkbuf_6       A      1                    3.0
hfo_clkbuf_6       X      1                    5.0
hfo_inv_3          A      3                    3.0
hfo_inv_3          Y      3                    4.0
hfo_invhs_4        A      1                    7.0
hfo_invhs_4        Y      1                    6.0
sg13g2_nand4_1     A      8                    4.5
sg13g2_nand4_1     B      8                    4.4
sg13g2_nand4_1     C      8                    20.0
sg13g2_nand4_1     D      8                    19.2
sg13g2_nand4_1     Y      8                    4.0
=================  =====  ===================  ==========================

No pin was without an access point and no supply pin without a net. Detailed routing ended
its first iteration with 2 violations and its second with none.

``signoff run signoff/hfo.toml --only routed`` passes: the block uses all four cells as now
drawn, KLayout's DRC finds no violation, and LVS matches 4786 devices. signoff does not check
the block's timing, antennas or density there. The ORFS run (``make build/wldec/6_final.gds``
under ``taskset -c 2,3``) took 82 s, and 63 s when repeated.
