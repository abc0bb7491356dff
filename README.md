# hifanout-drivers

Inverters and buffers for IHP SG13G2 at 1.2 V in the drives that the kit's standard-cell library does not ship (3, 6 and 12), with clock cells of matched edges and skewed inverters for decoder and word-line periphery. Every cell is generated. The `hfo` program reads the kit's own cells and rules, writes a CP-SAT placement and routing model for each cell, `solver/cpsat.py` solves it with OR-Tools, and `hfo` draws the answer as GDS and LEF. The schematic of each cell is a CDL file in `cells/`. Nothing generates the CDL, and the layout follows it.

## Set-up

```
make        # builds the library: Python venv with OR-Tools, the hfo binary, the kit template, every drawn cell,
            # its extraction and characterisation, the Liberty and Verilog views, and the block wldec
            # in its three variants, routed, extracted and simulated for one access per address
make test   # Rust and Python tests, enumeration, Verilog and energy checks, the kit cells' calibration,
            # signoff run of signoff/hfo.toml, hfo_models.toml and kitcells.toml, the open list, the width report
```

Everything built goes under `build/`, and one make at a time builds there: a second `make` in the same clone stops at once, with a message, while the first holds `build/.lock`. Every Python step runs in `build/venv`, a venv on `$PYTHON_EXE` (the machine's Python with KLayout's module) with OR-Tools and pytest added. The benches, the block's scripts and the gcd report form one Python package, run from the project root as modules (`build/venv/bin/python -m benches.access ...`), and pytest finds the package through `pytest.ini`. After `make` on a clean tree, `make -q` finds nothing left to do. hfo and the block's generators leave an unchanged file with its date and record each run in a stamp under `build/stamps`, so a touched source that changes nothing reruns only its own step, once. `make views` copies the built template, LEF, Liberty (`lib/`) and Verilog (`verilog/`) files over the committed ones after a change that moves them, and writes the width, antenna, pin-access, output-area, characterisation and energy-check summaries and the block's check and access reports in `doc/reports/`; signoff's rebuilt check holds all of them equal to a fresh build. The documents quote those reports rather than retype them: `doc/quote_reports.py` writes each quote again in `make views`, and a test fails on a stale one. `make probe-seeds` solves every drawn cell again with randomised search at seeds 2 to 6 and runs signoff's drawn checks on each drawing; it is not part of `make test`.

`hfo help` lists the subcommands that make runs. Their options are whole words, such as `--build` and `--liberty`, each given at most once, and an option that takes a value is followed by it. An unknown or repeated option, an option without its value and a word that the subcommand does not take each stop it with a message naming the fault.

## Use in an ORFS design

A design on ORFS's ihp-sg13g2 platform takes the library by including `flow/hfo.mk` from its `config.mk`. The fragment takes the GDS, LEF and typical Liberty from one folder, `build/` here unless HFO_VIEWS names another laid out the same way, so `make library` draws and characterises the cells first:

```
make -C /path/to/hifanout-drivers library            # once, in the shell

export HFO_ROOT = /path/to/hifanout-drivers          # in the design's config.mk
include $(HFO_ROOT)/flow/hfo.mk
```

The fragment adds every drawn cell's LEF and GDS, the typical Liberty through both ADDITIONAL_LIBS and ADDITIONAL_TYP_LIBS (this platform loads only the latter into its corner), keeps the skewed inverters from the resizer with DONT_USE_CELLS, and sets CTS_BUF_LIST to the drawn clock buffers in HFO_CELLS, which is hfo_clkbuf_6 for the whole library, because CTS would otherwise take our *CLKBUF* cells as its only clock buffers. A design may state a list of its own. Kit cells may stand in it, but an hfo cell that HFO_CELLS leaves out stops the fragment, since CTS would fail on it only after placement. Only the typical corner is given to ORFS: our slow Liberty is at 25 C and the platform's slow corner at 125 C.

The fragment stops at once, with a message that names the file and HFO_ROOT, when HFO_ROOT holds no built library, when a view is missing, or when a GDS is empty or differs from the checksum that `make cells` wrote for it into `build/gds/hfo_gds.sha256`. ORFS would otherwise find such a GDS only at its final merge. A second include of the fragment changes nothing.

Three things of ORFS itself meet a design that uses the library, and the flow tests check each against the installed flow. ORFS keeps MATCH_CELL_FOOTPRINT for floorplan, placement, CTS and detailed routing only, and global routing drops it. Its repair_design and repair_timing may therefore put hfo_clkbuf_6 or one of the kit's dlygate cells in place of any buffer, and only DONT_USE_CELLS keeps the skewed inverters out. ABC takes hfo_clkbuf_6 as one more buffer, and in a Yosys run of gcd with ORFS's ABC speed script it mapped one data buffer to it while our Liberty was characterised behind a straight ramp. Behind the driver waveform our cells are slower, and the same run takes sg13g2_buf_4 there, so that test is a listed miss. Global placement removes ABC's buffers only while GPL_TIMING_DRIVEN is on, as it is by default, so a design that turns it off keeps them. ORFS has no dont-use list for synthesis alone, and DONT_USE_CELLS reaches CTS too, so the fragment leaves the clock buffers in. CTS picks its dummy loads by input capacitance among the buffers of its list and every loaded inverter that is not dont-use, so hfo_inv_3 stays a candidate when CTS_BUF_LIST names only kit cells. On gcd the loads were all kit inverters.

The plain drives (hfo_inv_3, hfo_buf_6) carry the footprints of their kit neighbours in the Liberty the ORFS platform loads (`$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib`, "IN" and "BU"), not those of the kit's own copy under PDK_ROOT ("inv" and "buf"). The platform sets MATCH_CELL_FOOTPRINT, so the resizer swaps our plain drives with the kit's. Clock and skewed cells keep footprints of their own. Every cell's max_capacitance is at most the kit's 0.3 pF per unit of drive.

`make gcd` runs ORFS's own design gcd, its Verilog read unchanged from `$FLOW_HOME`, in eight ORFS runs: the kit alone and the kit with our library through the fragment, each with CTS's own buffer list and with sg13g2_buf_4 alone, at gcd's 2.8 ns clock and at 1.96 ns. `make gcd-report` writes `doc/reports/gcd/gcd.txt`, which names the commit it was run at and sets each run's power, slack, clock skew and hold buffers side by side, so that CTS's list is chosen on all of them. The report stops, naming the run and the figure, when a run's name disagrees with its final clock period, with the list CTS was given or with whether our Liberty and LEFs were read, and when a power is not finite or is negative, when the three parts of the power miss the total by more than the metrics' six-digit rounding, or when a count of routing violations is negative. At each clock the library with hfo_clkbuf_6 as the clock buffer gave the least total power of the four runs (1.534 mW at 2.8 ns against 1.719 mW for the kit with CTS's own list and 1.583 mW for the kit with sg13g2_buf_4) and the least clock skew (3.1 ps at 2.8 ns against 16.8 ps and 4.8 ps), and no run inserted hold buffers. The resizer placed hfo_buf_6 only at 1.96 ns and never hfo_inv_3. The eight runs took 35 minutes on two cores (`taskset -c 0,1 make gcd` at 221afb2, whose figures runs at 26e96ab and 8d229e9 repeated exactly), so CI does not run them; the tests of ABC, the footprints, the swap candidates and the fragment guard their causes instead.

## Tools

| tool | used for |
|---|---|
| `signoff` (the machine's sign-off command) | DRC, LVS, extraction, LEF, abutment, originality and the other checks of `signoff/hfo.toml`; `signoff extract` writes the netlists that are characterised |
| ngspice with the kit's models | characterisation (`hfo char`, of our cells and of four kit cells for the calibration), the driver waveform capture, the skew, energy-check, behind-driver and block access benches |
| OpenSTA (`sta`), Yosys and yosys-abc | tests read both Liberty files with OpenSTA and Yosys and fail on any warning or error. yosys-abc reads each merged with the platform's Liberty of its corner, as a design does, and every line it prints must be one the test expects. Yosys maps a small design with `abc` over the kit's Liberty and ours; OpenSTA also times the block's access on its extracted parasitics |
| Magic with the kit's tech files | the R and C extraction of each routed variant of wldec |
| Rust (cargo) | the `hfo` crate, with gds21, lef21, roxmltree (the KLayout layer properties) and sha2 (the model hash in each answer) |
| liberty-parser 0.3 (crate) | every Liberty that `hfo` reads: the typical Liberty, which `hfo verilog` takes each model's delays from and checks, and `hfo energy-check` compares with its bench; the platform's Liberty, which `hfo template` reads less the wire_load_from_area lines the parser cannot take |
| `build/venv` on `$PYTHON_EXE` | the CP-SAT driver (ortools 9.15.6755 from PyPI), pytest, the benches' drivers and the block's checks |
| KLayout's Python module (`$PYTHON_EXE`) | the Python of `build/venv`; the seed probe's comparison of two drawings and the bit-cell reader of the block |
| the IHP SG13G2 kit under `$PDK_ROOT` | stdcell LEF and GDS, KLayout layer properties and DRC rule values |
| OpenROAD-flow-scripts under `$FLOW_HOME` | the ihp-sg13g2 platform's router tracks and Liberty (footprints and max_capacitance of the kit's inverters and buffers), placing and routing the block wldec in its variants `hfo`, `kit_low` and `kit_high`, and the gcd example; a test asks OpenROAD which kit cells share our cells' footprints |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/hfo.toml` is signed off. `SIGNOFF OPEN` means every failing item stands in `signoff/pending` with its reason; no release is cut while that list holds a row. Two more configurations judge the characterisation as Liberty models, and each must end in `SIGNOFF PASS`. `signoff/hfo_models.toml` re-simulates our Liberty at both corners at and between grid points on the extracted netlists. `signoff/kitcells.toml` judges the Liberty that `hfo char` writes, unchanged, for four kit cells (`make kitcells`) against ngspice and against the kit's own tables, and `doc/reports/kit_calibration.txt` gives the errors per arc type.

## Cells

`cells/plan.toml` lists the eleven planned cells; those marked `drawn` are built. `doc/design.rst` describes the generator and the drawn cells, `doc/characterisation.rst` the timing and energy views, and `doc/block.rst` the demonstrator block wldec with its access study, which `make` places, routes, extracts and simulates and `make test` checks.

| cell | function | sites | area (um2) | state |
|---|---|---|---|---|
| hfo_inv_3 | Y = !A | 5 | 9.072 | drc, lvs, pex, lef, abutment, original, logic, liberty and arcs pass |
| hfo_invhs_4 | Y = !A, trip toward VDD | 6 | 10.886 | as above, and its two skew rows at both corners |
| hfo_buf_6 | X = A | 10 | 18.144 | drc, lvs, pex, lef, abutment, original, logic, liberty and arcs pass |
| hfo_clkbuf_6 | X = A, matched edges | 10 | 18.144 | as above, and its two mismatch rows at both corners |

The sites and areas are those of `doc/reports/cells.txt`, which `make views` writes from `hfo report`, and the checks are those of `signoff run signoff/hfo.toml` in `make test`.
