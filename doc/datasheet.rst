.. ------------------------------------------------------------------
.. datasheet.rst    Datasheet of the tokring_nclp library
.. ------------------------------------------------------------------

=========================
tokring_nclp datasheet
=========================

1. Design
=========

tokring_nclp is a library of static threshold gates with hysteresis for
self-timed dual-rail datapaths in IHP SG13G2. The gates work under the NCL+
(return-to-one) encoding, in which the gate style follows Section III of "High
Speed Energy Efficient Clock-Less Approach for Designing Asynchronous
Architectures". Every transistor is an sg13_lv_nmos or sg13_lv_pmos device with
L = 0.13 um at a nominal supply of 1.2 V. The leaves are row cells on the kit's
CoreSite, so they abut sg13g2_stdcell cells in every flip and are placed and
routed by OpenROAD like any standard cell.

Schematics are drawn in xschem and are the source of every netlist. Layouts are
drawn by KLayout Python scripts with klayout.db, each into one flat cell named
after the leaf. Parasitics are extracted by Magic through ``signoff extract``,
and the library is signed off by the ``signoff`` command.

The cell drawn so far is listed below. The other leaves of the plan (nclp_th12_1,
nclp_th23_1, nclp_th34w2_1, nclp_th44_1, nclp_reg_1 and nclp_regd_1) are not
built yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Cell
     - Inputs
     - Y falls (DATA) when
     - Y rises (spacer) when
     - Otherwise
   * - nclp_th22_1
     - A, B
     - A and B are low
     - A and B are high
     - Y holds

2. Encoding and handshake
=========================

A dual-rail signal has a true rail (T) and a false rail (F), and a wire is
asserted when it is low. The four wire states are given in the table below.

.. list-table::
   :header-rows: 1

   * - State
     - T
     - F
   * - Spacer
     - 1
     - 1
   * - DATA0
     - 1
     - 0
   * - DATA1
     - 0
     - 1
   * - Illegal
     - 0
     - 0

The handshake is four-phase. Each register rank drives an acknowledge KO that
is high when the rank holds spacer on every bit, which requests DATA, and low
when it holds DATA on every bit, which requests spacer. The acknowledge input
KI of a rank is the KO of the next rank. A register rail is the C-element
Q = C(D, !KI), so that with KI high the rail may fall to DATA and with KI low it
may rise to spacer.

Each NCL+ gate is the dual of its NCL counterpart on inverted wires. A THmn gate
falls when at least m inputs are low and rises when every input is high, and
holds otherwise.

3. Physical template
====================

Every leaf is drawn on the template below, which matches the kit's row.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - CoreSite, 0.48 um by 3.78 um
   * - Cell width
     - a whole number of sites
   * - Supply rails
     - Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 um (VDD),
       full cell width
   * - NWell
     - y = 1.75 um to 4.17 um, 0.24 um past each side
   * - Taps
     - Activ 0.30 um high under both rails, edge to edge, one Cont per site;
       pSD over the substrate tap, 0.03 um past it on every side
   * - PMOS implant
     - pSD from y = 1.80 um to 3.60 um, edge to edge
   * - Signal pins
     - Metal1, each with at least two access points on the vertical track
       grid x = k * 0.48 um
   * - Labels
     - one text per port on Metal1 (8/25), on the pin shape
   * - Boundary
     - prBoundary (189/4) on the cell outline

An access point is a track where a Via1 landing of Metal1 (0.29 um by 0.21 um,
either way round) fits inside the pin. The LEF writer refuses a pin with fewer
than two, a cell whose width is not a whole number of sites, and a cell with
subcells.

NMOS devices are drawn from y = 0.48 um upward, which keeps their gates 0.30 um
from the substrate tap's pSD. PMOS devices are drawn from y = 3.30 um downward,
which keeps their gates 0.30 um inside the PMOS implant. Between the two halves
runs a channel of horizontal Metal1 lines and GatPoly contacts.

4. nclp_th22_1
==============

4.1 Function
------------

nclp_th22_1 is the C-element of the library. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - A, B
     - input
     - rails of the two operands
   * - Y
     - output
     - falls when A and B are both low, rises when both are high
   * - VDD, VSS
     - supply
     - 1.2 V and ground

4.2 Transistors
---------------

The cell has an internal node ZN and an output inverter, Y = !ZN. Four networks
drive ZN, and no two of them conduct at once, so the cell is ratioless. The
devices are listed in the table below, with the widths that the sizing of
Section 4.3 chose.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Drain, gate, source
     - W (um)
     - Network
   * - MN1, MN2
     - sg13_lv_nmos
     - ZN, A, ns and ns, B, VSS
     - 0.48
     - reset: every input high drives ZN low
   * - MP1, MP2
     - sg13_lv_pmos
     - ZN, A, ps and ps, B, VDD
     - 0.96
     - set: both inputs low drive ZN high
   * - MN3
     - sg13_lv_nmos
     - ZN, Y, nh
     - 0.15
     - hold1, gated by Y
   * - MN4, MN5
     - sg13_lv_nmos
     - nh, A, VSS and nh, B, VSS
     - 0.15
     - hold1, either input high
   * - MP3
     - sg13_lv_pmos
     - ZN, Y, ph
     - 0.15
     - hold0, gated by Y
   * - MP4, MP5
     - sg13_lv_pmos
     - ph, A, VDD and ph, B, VDD
     - 0.15
     - hold0, either input low
   * - MN6, MP6
     - sg13_lv_nmos, sg13_lv_pmos
     - Y, ZN, VSS and Y, ZN, VDD
     - 0.74, 1.12
     - output inverter, the drive of sg13g2_inv_1

The hold networks carry no contention and are drawn at the least width that the
rules allow, 0.15 um. Their contacts sit in Activ widened to 0.30 um, 0.07 um
away from the gate. The hold transistors gated by Y sit next to ZN, so that each
parallel pair shares its supply contact.

4.3 Sizing
----------

The set and reset widths were chosen by an ngspice sweep on the schematic
netlist at the typical corner (mos_tt, 1.2 V, 25 C) with 10 fF on Y and
straight input ramps of 60 ps. The DATA delay runs from the last input's 50%
fall to Y's 50% fall, and the spacer delay from the last input's 50% rise to
Y's 50% rise. Each is the slower of A last and B last. The mismatch is
``|DATA - spacer| / min(DATA, spacer)``, and the limit is 30%.

The sweep covered the set width from 0.48 um to 0.96 um and the reset width
from 0.30 um to 0.96 um in steps of 0.06 um. The upper bounds are the room in
the template between the channel's contacts and the rails. Among the pairs under
30%, the one with the least worst delay was picked, and pairs within 2% of that
delay went to the least total width. The result is given in the table below,
from the run of ``make sizing`` whose report is benches/sizing/th22_sizing.txt.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Set width (MP1, MP2)
     - 0.96 um
   * - Reset width (MN1, MN2)
     - 0.48 um
   * - DATA delay
     - 121.0 ps
   * - Spacer delay
     - 122.9 ps
   * - Mismatch
     - 1.5%

The set width sits at the top of its range, where the DATA delay still falls
with width. The pair (0.90 um, 0.48 um) missed the 2% tie band by 0.05 ps, so a
small change of models or deck can move the pick there. The DATA delay at the
pick was measured a second time from the printed waveform on a 0.1 ps step and
differs from ngspice's measure by 0.01%.

The sizes were then confirmed on the extracted netlist by the bench balance
(benches/balance/th22_balance.spice), which ``signoff run`` simulates at both
corners with spec row th22_balance. The sweep runs the same deck, with the
typical models and the schematic netlist added in front of it. The figures of the run in CI are given
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - DATA delay
     - Spacer delay
     - Mismatch
   * - typ_1p20V_25C
     - 129.9 ps
     - 137.5 ps
     - 5.9%
   * - slow_1p08V_125C
     - 201.3 ps
     - 217.5 ps
     - 8.0%

4.4 Layout and area
-------------------

The cell is 10 sites wide. Its transistors lie in two strips of shared Activ.
The left strip holds the output inverter and the parallel hold pairs, and the
right strip holds the hold transistors gated by Y and the set and reset stacks.
ZN crosses the channel through a GatPoly jumper, under the A and B lines. The
figures below come from ``signoff run signoff/nclp.toml`` (area, wiring) and
from lef/nclp_th22_1.lef (antenna areas).

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Size
     - 4.80 um by 3.78 um
   * - Area
     - 18.144 um\ :sup:`2`
   * - Wiring capacitance after extraction
     - 5.44 fF
   * - Gate area on A and on B (ANTENNAGATEAREA)
     - 0.2262 um\ :sup:`2`
   * - Diffusion area on Y (ANTENNADIFFAREA)
     - 0.6324 um\ :sup:`2`

Parasitics are extracted as capacitance only, which is signoff's default. A run
of the balance bench on an RC extraction (the same configuration with
``parasitics = "rc"``) moved every delay of Section 4.3 by less than 1 ps
(0.6%) at both corners, so the wire resistance, the ZN jumper's included, is
left out.

4.5 Timing and power
--------------------

The figures below are read from the committed Liberty files (lib/) at an input
slew of 18.6 ps and a load of 10 fF, interpolated linearly between grid points.
They were written by benches/figures/th22_figures.py into
benches/figures/th22_figures.txt, from the Liberty that ``make`` built on this
commit. The DATA delay is that of Y falling and the spacer delay that of Y
rising, each from the input that arrives last, which is A at both edges. The
energy of a cycle is one DATA and one spacer edge from A, the load's
C·VDD\ :sup:`2` included.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - DATA delay
     - 120.9 ps
     - 190.3 ps
   * - Spacer delay
     - 128.0 ps
     - 205.5 ps
   * - Output slew, DATA
     - 52.0 ps
     - 84.7 ps
   * - Output slew, spacer
     - 62.6 ps
     - 98.2 ps
   * - Input capacitance, A and B
     - 4.374 fF and 3.463 fF
     - 4.265 fF and 3.359 fF
   * - Internal energy of a cycle
     - 17.73 fJ
     - 14.30 fJ
   * - Energy of a cycle at 10 fF
     - 32.13 fJ
     - 25.96 fJ
   * - Leakage, mean of the six stable states
     - 95.7 pW (52.1 to 116.3 pW)
     - 547.8 pW (361.0 to 696.2 pW)

A C-element can also be built from sg13g2_stdcell gates as
Y = A·B + Y·(A + B), with sg13g2_and2_1 for A·B, sg13g2_or2_1 for A + B and
sg13g2_a21o_1 for the sum, whose A1 input takes Y back. The figures below are an
estimate until the comparison study of the plan (Section 9.3) simulates that
circuit with its wiring. They are summed from the kit's own Liberty at the same
slew and load, stage by stage: each first gate is loaded by the a21o_1 pin
that it drives, and the a21o_1 by 10 fF plus its own A1 pin. They come from the
same run of benches/figures/th22_figures.py.

.. list-table::
   :header-rows: 1

   * - Figure
     - nclp_th22_1
     - Kit-gate C-element (estimate)
   * - Area
     - 18.144 um\ :sup:`2`
     - 30.845 um\ :sup:`2`
   * - DATA delay, typ_1p20V_25C
     - 120.9 ps
     - 235.8 ps (or2_1, then a21o_1 from A2)
   * - Spacer delay, typ_1p20V_25C
     - 128.0 ps
     - 157.9 ps (and2_1, then a21o_1 from B1)
   * - DATA delay, slow_1p08V_125C
     - 190.3 ps
     - 365.7 ps
   * - Spacer delay, slow_1p08V_125C
     - 205.5 ps
     - 246.8 ps

4.6 Sign-off
------------

Every check of ``signoff run`` that applies to a leaf passes for nclp_th22_1.
The drawn checks are drc (the kit's KLayout deck), abutment with itself and
three kit cells in every flip, lvs (Magic and netgen), pex, lef and original.
The model checks are logic, liberty and arcs at both corners, and rebuilt
pairs the committed LEF, Liberty and Verilog with the ones just built. The
design-time LVS of ``make`` runs the kit's KLayout deck (run_lvs.py) against
the xschem netlist. Two planted faults are caught: a committed LEF moved by one
grid step fails rebuilt, and the first cell_fall table of the typical Liberty
halved fails arcs. The routed check passes on nclp_demo (Section 6), which
places all eight instances of the cell beside kit gates.

5. Characterisation
===================

5.1 Method
----------

The characteriser (tokring/characterise.py) runs ngspice 45 on the netlist
that ``signoff extract`` writes, build/extracted/CELL.spice, with the kit's
PSP models at each corner of signoff/nclp.limits.toml. The corners are listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS models
     - VDD
     - Temperature
   * - typ_1p20V_25C
     - mos_tt
     - 1.20 V
     - 25 C
   * - slow_1p08V_125C
     - mos_ss
     - 1.08 V
     - 125 C

Every table uses the kit's 7 by 7 grid, so it compares point by point with
sg13g2_stdcell. The grid and thresholds are given below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Input slew (index_1)
     - 18.6, 96.6, 174, 329.4, 640.8, 1263 and 2507.4 ps
   * - Load (index_2)
     - 1, 23.4, 39, 64.8, 108, 180 and 300 fF
   * - Delay
     - 50% of the input to 50% of the output
   * - Slew
     - 20% to 80%, with a slew derate of 1
   * - Input waveform
     - a straight ramp, rail to rail in 1/0.6 of the slew

The arcs come from the function table, cells/functions.txt, which the
characteriser, the Liberty writer and the Verilog writer all read. For every
input and each of its edges, the side states are those settings of the other
inputs, with the output at the opposite rail, in which that edge moves the
output. Both edges of an input are taken from one transient: the other inputs
move into the DATA arc's side state, the input falls, the other inputs move
into the spacer arc's side state, and the input rises. Side inputs move with
50 ps edges, and every edge is given 1 ns plus 30 ps per femtofarad of load
to settle. Where an arc has several side states, each is run
at the two extreme grid points (18.6 ps with 1 fF, and 2507.4 ps with 300 fF).
Each state's delays are scaled by the greatest at that point, and the state
with the largest sum is then run over the whole grid and written. Each arc of
nclp_th22_1 has one side state, B low for A falling and B high for A rising.

Each table of the Liberty holds the figure below, from the same transients.

.. list-table::
   :header-rows: 1

   * - Table
     - Holds
   * - cell_fall, cell_rise
     - delay of Y from the input of the arc, in its ``when`` state
   * - fall_transition, rise_transition
     - slew of Y
   * - internal_power, fall_power
     - supply energy from the start of the input ramp to the next edge, less
       the standing current over that time
   * - internal_power, rise_power
     - the same, less the load's C·VDD\ :sup:`2`, which the supply delivers
       on a rising output
   * - pin capacitance
     - charge that the input's source delivers over its edge, divided by
       VDD, at 18.6 ps and averaged over the loads. rise_capacitance and
       fall_capacitance are the two edges, capacitance their mean.
   * - leakage_power
     - VDD times the supply current at the DC operating point of each stable
       state, one ``when`` per state, and cell_leakage_power their mean

Each ngspice process runs one thread in its own run folder under
build/char/CELL/CORNER/, and holds the seven loads of one slew as seven
transients. Every transient is bounded by a count of 40000 time points
(``stop after``), with a largest step of 50 ps. A failed, missing, truncated or
unparsed result stops the characteriser with an error that names the cell,
arc, corner and grid point. Nothing is written to build/char/CELL/CORNER.json
until every point of that corner has passed, and the Liberty and Verilog
writers read only those files. Each run lists its processes with their wall
and user times in build/char/CELL/CORNER.runs.txt. One process of seven
transients (nclp_th22_1, A, 18.6 ps, typ_1p20V_25C), run alone on this
machine, took 1.35 s of wall time, 1.29 s of user time and 0.06 s of system
time, so it ran on one core.

5.2 Views
---------

``make`` writes build/lib/tokring_nclp_CORNER.lib for each corner and
build/verilog/CELL.v for each cell, and ``make views`` copies them to lib/ and
verilog/. A Liberty cell holds its area from the layout's prBoundary, a
statetable with the internal node ZN (Y = !ZN, as in the transistors), pin
capacitances, one timing group for each arc with its ``when`` and timing
sense, one internal_power group for each input and one leakage_power group for
each stable state. The Verilog model holds a user-defined primitive with state,
written from the function table, and a specify block whose rise and fall delays
are the cell_rise and cell_fall entries of the typical Liberty at 96.6 ps and
23.4 fF. Yosys reads no primitives, so under ``YOSYS`` the primitive is a black
box.

5.3 Second figures
------------------

signoff simulates delays, slews, pin capacitance, leakage and the sum of the
rise and fall energy again. The split of the energy between the two edges and
the input capacitance are compared once each by a test that runs in CI, as
listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Liberty
     - Second figure
     - Bound
   * - Energy of Y falling from A, 96.6 ps, 23.4 fF, typ_1p20V_25C
     - 11.40 fJ
     - 11.40 fJ, benches/energy/th22_energy.spice
     - 10%
   * - Energy of Y rising from A, same point
     - 6.26 fJ
     - 6.30 fJ, same deck
     - 10%
   * - Input capacitance of A, typ_1p20V_25C
     - 4.374 fF
     - 4.022 fF, hand calculation (tokring/handcap.py)
     - 30%

The deck integrates the supply current over each edge alone. A swap of the
rise and fall tables would put the Liberty 45% below the deck on the falling
edge and 81% above it on the rising edge. The hand calculation sums, for
the four devices whose gate is A, the channel, overlap and fringe capacitance
from the kit's PSP parameters and effective lengths, plus 1.674 fF of
extracted wiring on A. It leaves out the bias dependence of the gate charge.

6. nclp_demo
===========

6.1 Design
----------

nclp_demo places and routes every leaf drawn so far in a block of
sg13g2_stdcell gates, so that the leaves are shown to work with OpenROAD,
the kit's DRC deck and LVS in a real layout. In this first form the self-timed
part is a two-phase Muller pipeline of eight nclp_th22_1 stages. Stage i takes
the output of stage i-1 on A and the inverted output of stage i+1 on B, so it
passes a transition forward only when the stage after it has taken the last
one.

The pipeline is driven by a clocked source and drained by a clocked sink.
The source toggles its request as soon as the first stage's output, passed
through a two-flop synchroniser, shows that the last request was taken. The
sink passes the last stage's output through a second two-flop synchroniser
and echoes it as the acknowledge, on the cycles that a 7-bit LFSR allows
(x^7 + x^6 + 1, seeded with 1), so that the pipeline fills and drains. Every
synchroniser flop is an sg13g2_dfrbpq_1. The handshakes completed by the sink
and the requests issued by the source are counted at the output ports.

The TH22 has no reset pin, so each acknowledge is inverted by an sg13g2_nor2_1
in place of an inverter. Its second input is high while the block is in reset,
which lets every stage fall as soon as the one before it has, starting from
the source's request, which is held low. The reset input is synchronised by a
further pair of flops, asserted at once and released on the clock.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - clock of the source and sink, 5 ns
   * - rst_n
     - input
     - asynchronous reset, active low, released on the clock
   * - count[15:0]
     - output
     - handshakes completed at the sink, modulo 2^16
   * - issued[15:0]
     - output
     - requests issued by the source, modulo 2^16

6.2 Constraints
---------------

The clocked part is timed at the typical corner to a 5 ns clock with 0.1 ns of
uncertainty. Inputs and outputs are given 20% of the period, and the reset
input is a false path because it is synchronised. The pipeline has no clock,
and each pair of neighbouring stages forms a loop through a TH22 and a NOR2.
The SDC disables the B-to-Y arc of every TH22 and declares the paths into the
first flop of each synchroniser false, so no timed path runs through the
pipeline.

OpenSTA 3.1.0 levelizes the timing graph without the SDC and cuts each loop
itself, where its depth-first search closes it. In the routed netlist all 14
cuts fall on the disabled B-to-Y arcs. An earlier netlist of this block had
them on the A-to-Y arcs of stages 1 to 7 instead, so the summary step fails
the build when a cut lands on an arc that the SDC leaves enabled.

6.3 Floorplan and power grid
----------------------------

The die is 140.16 um by 141.12 um. The core is 100.80 um by 102.06 um, which
is 210 sites in each of 27 rows, with 19.68 um left and right of it, 18.90 um
below and 20.16 um above, where the power ring lies. The power grid, drawn by the block's
own PDN script, is given below. Fill cells are sg13g2_fill_1 and
sg13g2_fill_2 only, because the decap cells break rule M1.b.

.. list-table::
   :header-rows: 1

   * - Layer
     - Shapes
     - Width
     - Pitch of each net
   * - Metal1
     - followpins on the row rails
     - 0.44 um
     - 7.56 um
   * - Metal5
     - horizontal straps, midway between two followpins
     - 2.2 um
     - 22.68 um
   * - TopMetal1
     - vertical stripes, and the ring's vertical sides
     - 2.2 um (ring 5 um)
     - 37.8 um
   * - TopMetal2
     - horizontal stripes, and the ring's horizontal sides
     - 2.2 um (ring 5 um)
     - 37.8 um

The Metal5 straps connect to TopMetal1 only. They are there for the hard macro
of a later step, whose supply pins are vertical Metal4 stripes, and they are a
grid of their own because pdngen repairs the followpins against the next layer
of their grid, which it can't do with a parallel layer. pdngen trims each strap
to its outermost TopMetal1 via.

6.4 Results
-----------

The table below gives the cells of the routed block, from build/block/summary.txt
of the ``make block`` run that drew the picture below (OpenROAD 26Q2, OR_SEED
1). A clean clone in CI gave the same summary.

.. list-table::
   :header-rows: 1

   * - Kind
     - Cells
   * - nclp_th22_1
     - 8
   * - Flip-flops (sg13g2_dfrbpq_1)
     - 47
   * - Clock buffers
     - 9
   * - Other buffers and inverters
     - 47
   * - Logic gates
     - 90
   * - Tie cells
     - 1
   * - Fill cells
     - 1784

The placed cells cover 3948 um2, 38.4% of the core. At the typical corner and
a 5 ns period the worst setup slack is 3.306 ns and the worst hold slack
0.096 ns, with no slew or capacitance violation, and the global router's
antenna check finds no violation. ``signoff run`` passes its
routed check on the final GDS: every row cell is used as now drawn, the kit's
KLayout DRC deck finds nothing, and LVS matches every device.

.. image:: nclp_demo.png
   :width: 60%

The picture is drawn by KLayout in batch (``make picture``) from the final GDS,
with the platform's layer properties.

6.5 Functional run
------------------

The netlist that the flow writes after routing is simulated by Icarus Verilog
with the kit's cell models, the project's Verilog model of nclp_th22_1 and its
specify delays. The kit's models put ``ifnone`` before edge-sensitive paths,
which the language forbids and Icarus refuses, so a copy under build/ drops
those lines. Every path delay of the kit's models is zero, so only the TH22
gates delay a signal, and a hazard that real gate delays would expose can pass
unseen. No SDF from the routed block is annotated.

The testbench holds reset for 4 cycles, runs 270,000 cycles of 5 ns, and prints
the cycle and both counters whenever either moves. A Python model of the source,
the sink, their synchronisers and the pipeline, with the pipeline settled
between clock edges, predicts the same list. The two must agree at every cycle,
and the final count within a band of 0. In the run of this step both gave
97,801 moves and a final count of 2,495, after the counter had wrapped once.

Its tests run the same comparison for 300 cycles on copies of the routed
netlist with one fault each. A stage whose acknowledge is tied low stalls the
counter at 0, and every other copy parts from the model within those cycles:
a bypassed stage, a one-flop synchroniser on either side, a sink that reads
the fourth stage, count[0] or count[3] stuck at 0, and a TH22 model replaced by
a buffer.

7. Budgets
==========

CI must finish within 60 minutes on two cores. The times below are from clean
clones restricted to two cores with ``taskset -c 0,1``. The first four rows
were timed at the step that added the characteriser, and those steps have not
changed since. The rest were timed at the step that added nclp_demo, each on
its own in one clone, and the whole of ``.ci/run`` in another.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
   * - Set-up (virtual environment, klayout, numpy and pytest from PyPI)
     - 14 s
   * - Netlist, layout, design-time LVS, LEF and extraction of nclp_th22_1
     - 6 s
   * - Characterisation of nclp_th22_1 at two corners
     - 24 s
   * - Liberty and Verilog writers
     - 0.5 s
   * - nclp_demo through OpenROAD-flow-scripts
     - 226 s
   * - nclp_demo summary and Icarus run of 270,000 cycles
     - 16 s
   * - pytest (501 tests)
     - 16 s
   * - ``signoff run signoff/nclp.toml``
     - 78 s
   * - ``.ci/run`` as a whole
     - 363 s

Within ``.ci/run`` the flow took 241 s, because it shares the two cores with
the characterisation. Global routing (70 s, most of it pin access) and detailed
routing (85 s) take most of the flow. ``make block`` used 365 core-s of user
time, within the 12 core-minutes of the plan, and the routed check takes 67 s
of ``signoff run``.

A characterisation point is one grid point of one transient, which carries the
DATA and the spacer arc of one input. In that run a point cost 0.23 core-s at
typ_1p20V_25C and 0.22 core-s at slow_1p08V_125C (22.7 and 22.0 core-s for
98 points each, with the leakage run). Once its side states are chosen, each
pair of an input and an output it moves takes one such series of 49 points a
corner. The seven leaves of the plan have about 30 such pairs, so at this cost
the library would take about 12 core-minutes, within the 16 of the plan, plus
two points for each further side state in the search.
