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
(``doc/reports/wldec_bitcell.txt``). The number of bit cells on a line is stated once, in that
script, which writes the facts of the line to ``build/wldec/wordline.toml``. The floorplan, the
word-line check and the load bench read them from there.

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

The gates are the far-end load of the access bench, where they are a capacitor at each
word-line pin of 105 fF at typ_1p20V_25C and 101 fF at slow_1p08V_25C.
``benches/wordline_load.py`` gives these figures. It builds its bench from the word-line facts
and integrates the charge into the gates of one access device per bit cell with a stored 0 and
one with a stored 1, both on bit lines precharged to VDD, while the line rises from 0 to VDD,
and divides it by the corner's VDD. A hand estimate from the model's oxide thickness (2.24 nm)
and overlap length (29.4 nm), with a saturated channel above a 0.4 V threshold on the stored-0
side, gives 103.8 fF at the typical corner. ``tests/test_access.py`` holds each stated value
within 2 % of the bench at its corner, and the typical one within 25 % of the hand estimate.
The load is not set in the SDC, because repair_design would then buffer the word lines.

Floorplan
---------

The die is 120.96 by 381.78 um. Its height is the core's bottom edge (five rows) plus the
stated line, rounded up to whole rows, 101 rows in all. ``block/wldec/floorplan.py`` works out
both areas from the word-line facts and the template's row into ``build/wldec/floorplan.mk``,
which ``config.mk`` includes. The widths stay stated in sites. The core holds 20 rows of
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
multiple of the Metal2 pitch (0.42 um), so hfo_invhs_4's output column lies on a Metal2 track
under its pin, and the first driver clears the TopMetal1 stripe of the platform's grid.
sg13g2_inv_4 has no output column at that offset, so in the kit variants each line leaves its
driver 0.84 um to the right and jogs back to the pin track once. The input pins are placed in
the same hook, so ORFS skips its pin placement.

ORFS changes the netlist before any late hook: floorplan.tcl runs remove_buffers or
repair_timing with unbuffer, sizeup and swap. A PRE_FLOORPLAN hook therefore sets
dont_touch on every instance of the netlist. global_connect skips dont_touch instances, so
``block/wldec/pdn.tcl`` (the platform's grid) lifts the flag around global_connect and sets
it again.

The ORFS files are ``block/wldec/config.mk``, ``constraint.sdc``, ``pre_floorplan.tcl``,
``post_floorplan.tcl`` and ``pdn.tcl``. ``make wldec`` runs the flow once for each variant,
into ``build/wldec/VARIANT/``, with OR_SEED 1; global placement in ORFS has no seed. Two runs
of the ``hfo`` variant gave the same DEF and netlist. The configuration takes the library
through ``flow/hfo.mk``, the fragment any design includes (README, section Use in an ORFS
design). ``HFO_VARIANT`` picks the netlist, and in the kit variants our cells are loaded but
listed in DONT_USE_CELLS, so that repair_design has only the kit's drives.

Checks
------

``make wldec-check`` runs our two checks on every routed variant and writes the reports, and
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

A check that cannot read its input fails. The word-line check takes the length from the
word-line facts and the row height from the template, and it refuses a DEF that states a net
twice, whose net count differs from its NETS line, or that does not end with END DESIGN. It
reads the DEF through the same reader as the parasitics below (``block/wldec/def_reader.py``),
so both refuse the same DEFs, and ``tests/test_def_reader.py`` tests each refusal. The
tests in ``tests/test_wldec.py`` run the word-line check on fixtures in ``tests/cases/wldec/``:
a line 0.01 um short, one exactly at the length, one a row over and one 0.01 um past that, a
line partly on Metal4, a missing line, the jogged WL[3] of the first ``kit_high`` run, a line
with a patch rectangle (which adds no length), a garbled and a missing DEF, and the three
refused DEFs. Missing, garbled and inconsistent facts and templates fail as well. The instance
check is run on a netlist missing drv6, one with pre_c1 as sg13g2_inv_4, one with an inserted
buffer (which passes), an unreadable and a missing file. The generator's kit variants are
tested for their cells, for keeping every connection of the ``hfo`` netlist, and for failing on
an unknown variant or a cell with no neighbour.

``block/wldec/pin_access.py`` runs in ``openroad -python`` on the final ODB and the
detailed-routing log. It gives the access points per pin that detailed routing kept, as a mean
over each cell's unique instance patterns, the pins with none, the violations after each
detailed-routing iteration, and it fails if any supply pin was left without a net. It
removes its earlier report first and refuses a missing, empty or truncated ODB by name.
OpenROAD's read_db aborts the process on a bad file, so a child OpenROAD reads the ODB first.

Access study
------------

Each routed GDS is extracted by Magic with ``block/wldec/extract.tcl`` (``make`` writes
``build/wldec/VARIANT/extracted/wldec.spice``). The layout is flattened first, so that every
pin label of a cell names the node where that pin meets the routing, and extresist then puts
resistors into every signal net over 10 ohm. VDD and VSS stay lumped, because the bench
drives them from ideal sources. ext2spice would give every label of a net its port name,
which joins both ends of a word line's resistor (about 167 ohm), so the script drops the
aliases from the extraction file first and each pin keeps its own node. The far end of a word
line is its port node on the top edge. Magic numbers device terminals differently from run
to run, and the figures below came out the same to 0.01 ps and 0.01 fJ over two extractions.

ORFS fills the rows with decap and fill cells (sg13g2_decap_4, sg13g2_decap_8,
sg13g2_fill_1 and sg13g2_fill_2). They hold four fifths of the block's devices (796 of 979 in
``hfo``, 802 of 986 in ``kit_low`` and 786 of 1026 in ``kit_high``), and under the bench's ideal
supply they carry no switching current. The script therefore deletes their instances before it
flattens the layout for the access runs, and a second extraction of each variant keeps them
(``build/wldec/VARIANT/extracted_decaps``). Address 0 at typ_1p20V_25C is run on both, and the
last part of the access report (quoted under Results) gives the difference. With the cells the
delays are 0.3 to 0.6 % longer and the energy 0.7 to 0.9 % higher. The cells' shapes add
coupling capacitance to the signal wires beside them, and their leakage adds to the charge from VDD; we have not split the
difference between the two. On two cores (``taskset -c 0,1``, two runs at a time, at
4ba2c4d with another build on two other cores) the 48 runs took 467 s without the cells and
707 s with them, so leaving them out saves 4 minutes, of which the three runs that keep them
give back about 45 s of one core.

``benches/access.py`` runs ``benches/access.sp`` on one extracted variant at one corner for
one address, one single-threaded ngspice process each, 48 in all and three more on the netlists
with the decap and fill cells. A[2:0] is held at the
address, and EN rises at 0.5 ns and falls at 3.0 ns. Its ramp is the input transition of the
block's SDC (100 ps from 20 to 80 %), which ``access.py`` and ``block/wldec/access_sta.py`` both
read, so that ORFS, ngspice and OpenSTA see the same edge. Every word-line pin carries the stated
load of the run's corner. The bench gives:

==============  ====================================================================
figure          measured as
==============  ====================================================================
rise            EN rising through VDD/2 to the selected word line's far end rising
                through VDD/2
fall            EN falling through VDD/2 to that far end falling through VDD/2
energy          VDD times the charge from the VDD source, 0.25 ns to 5.5 ns
==============  ====================================================================

The run fails unless every measure is a finite number, the selected line swings to within
10 % of each rail and the seven others stay below 10 % of VDD together. Their sum starts at
0 V, so a peak below -1 mV fails as well. ``benches/access_report.py`` writes the table of all
runs with the mean and the slowest access of each variant
(``doc/reports/wldec_access_study.txt``). It fails on a run whose file is missing, holds a line
twice or a line it does not know, gives a figure that is not a positive finite number, or names
a variant, corner or address other than those of its folder. With ``--decaps`` it also reads
the runs of each variant on a netlist that keeps ORFS's decap and fill cells, at
typ_1p20V_25C and address 0 in a folder laid out like the runs, and prints both delays and the
energy without and with those cells and the change in percent. ``tests/test_access.py`` tests
both scripts: the deck for an address and each corner, the SDC's transition, missing, garbled
and non-finite measures, a wrong word line, the slowest access picked with two accesses in
both orders, the decap table, and missing, garbled, incomplete or corrupt runs.

Two further measurements check the bench at one access (``hfo``, typ_1p20V_25C, address 5) in
``tests/test_access_parasitics.py``. ``block/wldec/parasitics.py`` ties Magic's nodes to the
DEF's nets through the pin labels and the instance boxes. It reads each format with a module of
its own (the extraction, LEF, DEF and Liberty readers), matches the instances in
``matching.py``, writes the SPEF with ``spef.py`` and sums in ``energy.py`` the switched
capacitance of an access (the enable buffer's output, the selected NAND's output and the
selected word line: wire from the extraction, pins from Liberty, and the load).
``block/wldec/access_sta.py`` times EN to the word line in OpenSTA on that SPEF with our typical
Liberty and the kit's, with the address held by case analysis.

=============  ========  ===================  =====================================
figure         ngspice   second measurement   band the test holds
=============  ========  ===================  =====================================
rise           614.8 ps  OpenSTA 581.8 ps     OpenSTA 0.85 to 1.08 of ngspice, and
fall           745.5 ps  OpenSTA 696.5 ps     nearer its own edge than the other
energy         406.1 fJ  C VDD^2 322.8 fJ     ngspice 1.15 to 1.40 of the sum
=============  ========  ===================  =====================================

The sum leaves out what the cells spend inside (the enable buffer's first stage, drain
junctions, the NAND stack and crossover current), which puts ngspice 21 to 35 % above it at
every typical access of the three variants. OpenSTA runs 5 to 11 % under ngspice on the
``hfo`` variant, most of it in hfo_clkbuf_6 (about 12 %) and hfo_invhs_4 (6 to 13 %), and
within 3 % on the kit cells. Our Liberty comes from signoff's extraction of each cell, and
the block's extraction adds the resistance of the cells' own wiring, which may account for
part of that; it has not been worked out. The kit has no Liberty at 1.08 V and 25 C, so the
OpenSTA comparison is made at the typical corner only.

Results
-------

These are the figures of ``make wldec``, ``make access`` and ``make wldec-check`` at the
commit that added this note, from the reports in ``doc/reports/`` (``wldec_wordlines_*``,
``wldec_instances_*``, ``wldec_pin_access_*`` and ``wldec_access_study.txt``).

Every word line passes in every variant: 360.96 to 361.26 um on Metal2 in ``hfo``, and 360.48
to 361.32 um in ``kit_low`` and ``kit_high``. All 23 instances are present with their cells in
each variant and the flow inserted none. No pin was without an access point and no supply pin
without a net. Detailed routing ended with no violation after two iterations in ``hfo`` and
three in each kit variant.

.. quoted from doc/reports/wldec_pin_access_hfo.txt

::

    # written by make wldec-check (block/wldec/pin_access.py)
    pin access points per pin, mean over unique instance patterns
    cell              pin    patterns  points
    hfo_buf_6         A             3     3.7
    hfo_buf_6         X             3     6.7
    hfo_clkbuf_6      A             1     4.0
    hfo_clkbuf_6      X             1     5.0
    hfo_inv_3         A             3     3.3
    hfo_inv_3         Y             3     5.0
    hfo_invhs_4       A             1     7.0
    hfo_invhs_4       Y             1     6.0
    sg13g2_nand4_1    A             3     4.7
    sg13g2_nand4_1    B             3     7.7
    sg13g2_nand4_1    C             3    20.3
    sg13g2_nand4_1    D             3    23.7
    sg13g2_nand4_1    Y             3     4.3
    pins without an access point: 0
    supply pins without a net: 0
    routing violations after each detailed-routing iteration
    iteration 0: 3
    iteration 1: 0

``signoff run signoff/hfo.toml --only routed`` passes on the ``hfo`` variant: the block uses
all four cells as now drawn, KLayout's DRC finds no violation, and LVS matches 524 devices.
signoff does not check the block's timing, antennas or density there.

The access figures are those of ``make access`` (51 ngspice runs) on the three routed variants
of this commit. Delays are in ps from EN to the far end of the selected word line, and energy
is per access in fJ. No variant is required to win, and the figures stand as measured.

At the typical corner the ``hfo`` variant selects a word line in 604 ps on average, against
703 ps for ``kit_low`` and 666 ps for ``kit_high``, and it resets the line in 736 ps, against
439 and 412 ps. The slower reset is the price of hfo_invhs_4's weak NMOS (one 0.60 um finger
against sg13g2_inv_4's 2.96 um), which pulls down 140 fF of line and load. Its energy per
access (401 fJ) is that of ``kit_low`` (405 fJ) and 9 % under ``kit_high`` (442 fJ). The slow
corner keeps the same order. The spread over addresses comes from the routing of each select
line and of the enable to each NAND, and the slowest address differs between the variants.

.. quoted from doc/reports/wldec_access_study.txt

::

    # written by benches/access_report.py from the runs of benches/access.py
    corner typ_1p20V_25C: delay from EN to the far end of the selected word line (ps), energy per access (fJ)
    address         hfo rise    fall   energy   kit_low rise    fall   energy  kit_high rise    fall   energy
    0                  528.0   699.2    390.0          663.9   421.1    400.2          607.1   387.0    432.7
    1                  526.4   701.3    391.2          690.9   433.5    402.9          669.3   413.4    442.8
    2                  609.3   738.4    400.8          801.3   479.4    417.6          621.8   394.1    436.2
    3                  738.4   796.1    421.8          722.1   447.2    407.3          625.7   396.1    437.6
    4                  577.8   725.0    397.4          679.3   429.6    401.9          761.4   452.4    454.7
    5                  613.3   744.0    403.1          626.8   407.1    396.2          814.6   474.1    463.2
    6                  639.1   753.3    405.1          802.1   482.0    417.1          618.5   393.3    434.7
    7                  597.2   729.9    398.5          633.3   409.6    393.3          607.7   388.4    431.3
    mean               603.7   735.9    401.0          702.5   438.7    404.6          665.8   412.3    441.6
    slowest hfo: rise at address 3 (738.4 ps), fall at address 3 (796.1 ps)
    slowest kit_low: rise at address 6 (802.1 ps), fall at address 6 (482.0 ps)
    slowest kit_high: rise at address 5 (814.6 ps), fall at address 5 (474.1 ps)

    corner slow_1p08V_25C: delay from EN to the far end of the selected word line (ps), energy per access (fJ)
    address         hfo rise    fall   energy   kit_low rise    fall   energy  kit_high rise    fall   energy
    0                  815.0  1066.3    307.6         1037.6   638.9    315.4          942.7   583.7    341.8
    1                  812.2  1069.5    308.6         1080.4   657.2    317.4         1047.2   626.2    349.8
    2                  953.3  1128.8    316.2         1272.4   734.3    328.8          966.4   594.2    344.6
    3                 1173.5  1222.2    333.4         1133.6   679.7    320.8          972.8   597.5    345.7
    4                  899.2  1107.1    313.6         1061.3   650.5    316.6         1206.0   691.4    358.9
    5                  960.1  1137.6    318.1          970.6   613.5    312.3         1296.8   727.8    365.6
    6                 1004.5  1152.9    319.7         1272.1   737.5    328.3          961.0   592.8    343.4
    7                  932.8  1115.4    314.4          981.9   617.5    309.9          942.5   584.9    340.6
    mean               943.8  1125.0    316.4         1101.2   666.1    318.7         1041.9   624.8    348.8
    slowest hfo: rise at address 3 (1173.5 ps), fall at address 3 (1222.2 ps)
    slowest kit_low: rise at address 2 (1272.4 ps), fall at address 6 (737.5 ps)
    slowest kit_high: rise at address 5 (1296.8 ps), fall at address 5 (727.8 ps)

    corner typ_1p20V_25C, address 0: without and with ORFS's decap and fill cells
    hfo                without     with  change %
    delay rise (ps)      528.0    529.5      +0.3
    delay fall (ps)      699.2    701.6      +0.3
    energy (fJ)          390.0    393.5      +0.9

    kit_low            without     with  change %
    delay rise (ps)      663.9    667.2      +0.5
    delay fall (ps)      421.1    423.5      +0.6
    energy (fJ)          400.2    403.6      +0.8

    kit_high           without     with  change %
    delay rise (ps)      607.1    609.2      +0.3
    delay fall (ps)      387.0    388.4      +0.4
    energy (fJ)          432.7    435.8      +0.7
