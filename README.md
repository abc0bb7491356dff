# hifanout-drivers

Inverters and buffers for IHP SG13G2 at 1.2 V in the drives that the kit's standard-cell library does not ship (3, 6 and 12), with clock cells of matched edges and skewed inverters for decoder and word-line periphery. Every cell is generated. The `hfo` program reads the kit's own cells and rules, writes a CP-SAT placement and routing model for each cell, `solver/cpsat.py` solves it with OR-Tools, and `hfo` draws the answer as GDS and LEF. The schematic of each cell is a CDL file in `cells/`. Nothing generates the CDL, and the layout follows it.

## Set-up

```
make        # builds the library: Python venv with OR-Tools, the hfo binary, the kit template, every drawn cell,
            # its extraction and characterisation, the Liberty and Verilog views, and the block wldec
            # in its three variants, routed, extracted and simulated for one access per address
make test   # Rust and Python tests, enumeration, Verilog and energy checks, signoff run signoff/hfo.toml,
            # the open list, the width report
```

Everything built goes under `build/`. `make views` copies the built template, LEF, Liberty (`lib/`) and Verilog (`verilog/`) files over the committed ones after a change that moves them, and writes the width, antenna, pin-access, output-area, characterisation and energy-check summaries and the block's check and access reports in `doc/reports/`; signoff's rebuilt check holds all of them equal to a fresh build. `make probe-seeds` solves every drawn cell again with randomised search at seeds 2 to 6 and runs signoff's drawn checks on each drawing; it is not part of `make test`.

## Tools

| tool | used for |
|---|---|
| `signoff` (the machine's sign-off command) | DRC, LVS, extraction, LEF, abutment, originality and the other checks of `signoff/hfo.toml`; `signoff extract` writes the netlists that are characterised |
| ngspice with the kit's models | characterisation (`hfo char`), the skew, energy-check and block access benches |
| OpenSTA (`sta`) and Yosys | a test reads both Liberty files with each and fails on any warning; OpenSTA also times the block's access on its extracted parasitics |
| Magic with the kit's tech files | the R and C extraction of each routed variant of wldec |
| Rust (cargo) | the `hfo` crate, with gds21, lef21, roxmltree (the KLayout layer properties) and sha2 (the model hash in each answer) |
| liberty-parser 0.3 (crate) | `hfo verilog` reads the typical Liberty back with it, to take each model's delays and to check them |
| Python 3 with venv | the CP-SAT driver (ortools 9.15.6755 from PyPI) and pytest |
| KLayout's Python module (`$PYTHON_EXE`) | the seed probe's comparison of two drawings |
| the IHP SG13G2 kit under `$PDK_ROOT` | stdcell LEF and GDS, KLayout layer properties and DRC rule values |
| OpenROAD-flow-scripts under `$FLOW_HOME` | the ihp-sg13g2 platform's router tracks, and placing and routing the block wldec in its variants `hfo`, `kit_low` and `kit_high` |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/hfo.toml` is signed off. `SIGNOFF OPEN` means every failing item stands in `signoff/pending` with its reason; no release is cut while that list holds a row.

## Cells

`cells/plan.toml` lists the eleven planned cells; those marked `drawn` are built. `doc/design.rst` describes the generator and the drawn cells, `doc/characterisation.rst` the timing and energy views, and `doc/block.rst` the demonstrator block wldec with its access study, which `make` places, routes, extracts and simulates and `make test` checks.

| cell | function | sites | area (um2) | state |
|---|---|---|---|---|
| hfo_inv_3 | Y = !A | 5 | 9.072 | drc, lvs, pex, lef, abutment, original, logic, liberty and arcs pass |
| hfo_invhs_4 | Y = !A, trip toward VDD | 6 | 10.886 | as above, and its two skew rows at both corners |
| hfo_buf_6 | X = A | 10 | 18.144 | drc, lvs, pex, lef, abutment, original, logic, liberty and arcs pass |
| hfo_clkbuf_6 | X = A, matched edges | 10 | 18.144 | as above, and its two mismatch rows at both corners |

The sites and areas are those of `doc/reports/cells.txt`, which `make views` writes from `hfo report`, and the checks are those of `signoff run signoff/hfo.toml` in `make test`.
