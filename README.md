<!-- ------------------------------------------------------------------
     README.md    The tokring_nclp cell library
     ------------------------------------------------------------------ -->

# tokring_nclp

tokring_nclp is a library of static NCL+ threshold gates with hysteresis for
IHP SG13G2. The gates work under the return-to-one encoding, in which a
dual-rail wire rests at spacer (both rails high) and is asserted low. Every
transistor is an sg13_lv device at 1.2 V. The leaves are row cells on the
kit's CoreSite, so they abut sg13g2_stdcell cells and are placed and routed by
OpenROAD like any standard cell. The library is meant for designers of
self-timed dual-rail datapaths who need cells that hold after extraction.

The design is described in doc/datasheet.rst, and the review of the plan with
the project's answers is in doc/design_review.rst.

## Status

The five combinational leaves are drawn, matched, extracted and characterised
at typ_1p20V_25C and slow_1p08V_125C, with their LEF, Liberty and Verilog
views: nclp_th12_1, nclp_th22_1 (the C-element), nclp_th23_1, nclp_th34w2_1
and nclp_th44_1. The block nclp_demo places and routes all of them beside a
clocked environment of kit gates: a Muller pipeline of TH22 gates and a 3-bit
dual-rail adder with its completion. The register bits, the adder macro
nclp_add4, the final form of nclp_demo and the studies are not built yet. Each
of them has a row in signoff/pending, which is the one list of what is not
met.

## Commands

Two commands are used:

| Command | What it does |
|---|---|
| `make` | Sets up the Python environment, then builds every cell: schematic netlist, layout, design-time LVS, LEF, extracted netlist and characterisation, and from them the Liberty of each corner and the Verilog models. |
| `make test` | Builds nclp_demo (`make block`), runs the project's tests, then `signoff run signoff/nclp.toml`. |

`make block` runs OpenROAD-flow-scripts on nclp_demo with all its output under
build/block, summarises its floorplan, cells and timing in
build/block/summary.txt, and compares an Icarus run of the routed netlist with
a Python model of the handshake (build/demo/nclp_demo.txt). `make picture`
redraws doc/nclp_demo.png from the block's final GDS.
`make views` copies the built LEF, Liberty and Verilog files to lef/, lib/ and
verilog/, where they are committed. `make figures` rewrites the datasheet's
timing and power figures (benches/figures/leaves.txt) from lib/.
`make sizing` reruns the ngspice sweep that sized the set and reset networks
of every leaf (a few minutes); it is not part of CI. `make` writes two bench
decks from the function table into build/benches: the balance bench, which
holds each extracted leaf's DATA and spacer delays within 30% of each other,
and the hold bench, which holds every hold state for 20 us. Both run inside
`signoff run`.
CI runs `.ci/run` on a clean clone.

## Tools

The kit must be installed under `$PDK_ROOT` (ihp-sg13g2), and
OpenROAD-flow-scripts under `$FLOW_HOME` (its flow folder, with the ihp-sg13g2
platform). The tools below must be on PATH. No Debian package is installed by CI, because the machine carries
them all.

| Tool | Use |
|---|---|
| xschem 3.4 | schematics and their netlists |
| KLayout 0.30 | layouts (klayout.db) and the kit's design-time LVS deck |
| ngspice 45 | sizing, characterisation, and the balance, hold and energy benches |
| Icarus Verilog, OpenSTA and Yosys | tests of the Verilog and Liberty writers, and the functional run of nclp_demo |
| OpenROAD and OpenROAD-flow-scripts | placement and routing of nclp_demo |
| Magic and netgen | used by `signoff` for extraction and LVS |
| `signoff` | the project's sign-off command |
| python3 (3.11) | a virtual environment in .venv with the packages of requirements.txt |

`signoff` is the project's sign-off. A design is signed off only when the
last line of `signoff run signoff/nclp.toml` reads SIGNOFF PASS. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending.

Parasitics come from Magic through `signoff extract`, which writes
build/extracted/CELL.spice. klayout-pex is not used, because the sign-off
simulations are run on Magic's netlist and another extraction would differ
from it by more than the arcs check allows.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/CELL/ | schematic, symbol and layout script of each leaf |
| cells/functions.txt | function table of every leaf, read by the characteriser and both writers |
| block/nclp_demo/ | top Verilog, SDC, flow configuration, PDN script and testbench of nclp_demo |
| tokring/ | Python package: layout helpers, LEF writer, characteriser, Liberty and Verilog writers, handshake model and block summary |
| benches/ | the sizing sweep and its reports, the energy bench and the datasheet figures |
| lef/, lib/, verilog/ | committed LEF, Liberty and Verilog views |
| signoff/ | nclp.toml, the locked nclp.limits.toml, and pending |
| tests/ | pytest tests, tests/cases/ (inputs written here), tests/faults/ (deliberate test bugs) |
| doc/ | datasheet.rst, design_review.rst |

Everything that is built goes under build/, which is never committed.
