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

The leaves drawn so far are listed below. The register bits of the plan
(nclp_reg_1 and nclp_regd_1) are not built yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Cell
     - Inputs
     - Y falls (DATA) when
     - Y rises (spacer) when
     - Otherwise
   * - nclp_th12_1
     - A, B
     - A or B is low
     - A and B are high
     - none, Y = A·B
   * - nclp_th22_1
     - A, B
     - A and B are low
     - A and B are high
     - Y holds
   * - nclp_th23_1
     - A, B, C
     - two or more inputs are low
     - every input is high
     - Y holds
   * - nclp_th34w2_1
     - A (weight 2), B, C, D
     - 2·!A + !B + !C + !D ≥ 3
     - every input is high
     - Y holds
   * - nclp_th44_1
     - A, B, C, D
     - every input is low
     - every input is high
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

The set and reset widths of every leaf are chosen by one ngspice sweep on the
schematic netlist at the typical corner (mos_tt, 1.2 V, 25 C), with 10 fF on Y
and straight input ramps of 60 ps. The set and reset devices are found in the
netlist as the input-gated PMOS and NMOS that join ZN to a rail without a hold
device, and each network is given one width. The deck is written from the
function table by tokring.balance. It takes the cell through every input edge
that completes a threshold, in every side state that lets it, so the DATA delay
(last input's 50% fall to Y's 50% fall) and the spacer delay (last input's 50%
rise to Y's 50% rise) are each the worst over those edges. The mismatch is
``|DATA - spacer| / min(DATA, spacer)``, and the limit is 30%.

The sweep covers the set width from 0.48 um to 0.96 um and the reset width from
0.30 um to 0.72 um in steps of 0.06 um. The upper bounds are the room for one
device in the template between the channel's lines and the rails. Among the
pairs under 30%, the one with the least worst delay is picked, and pairs within
2% of that delay go to the least total width. A leaf whose stacks could not
balance within the range would have its set devices drawn as parallel fingers,
but every leaf balances with single devices. ``make sizing`` runs the sweep for
every leaf and writes its report to benches/sizing/CELL_sizing.txt, which
also gives the worst DATA delay at the pick measured a second time from the
printed waveform in Python. The pick for nclp_th22_1 is given below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Set width (MP1, MP2)
     - 0.96 um
   * - Reset width (MN1, MN2)
     - 0.48 um
   * - DATA delay
     - 121.4 ps
   * - Spacer delay
     - 122.8 ps
   * - Mismatch
     - 1.2%

The set width sits at the top of its range, where the DATA delay still falls
with width. The DATA delay at the pick measured from the printed waveform
differs from ngspice's measure by less than 0.01 ps.

The sizes are confirmed on the extracted netlists by the bench balance, whose
deck tokring.balance writes for every leaf into build/benches/balance.spice.
``signoff run`` simulates it at both corners with one spec row for each leaf
(th12_balance to th44_balance). The mismatches of the run in CI are given
below.

.. list-table::
   :header-rows: 1

   * - Cell
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - nclp_th12_1
     - 0.2%
     - 1.8%
   * - nclp_th22_1
     - 5.9%
     - 7.9%
   * - nclp_th23_1
     - 1.4%
     - 1.5%
   * - nclp_th34w2_1
     - 3.9%
     - 8.5%
   * - nclp_th44_1
     - 1.1%
     - 5.9%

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
They were written by benches/figures/leaves.py into
benches/figures/leaves.txt, from the Liberty that ``make`` built on this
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
     - 84.8 ps
   * - Output slew, spacer
     - 62.6 ps
     - 98.2 ps
   * - Input capacitance, A and B
     - 4.369 fF and 3.452 fF
     - 4.263 fF and 3.347 fF
   * - Internal energy of a cycle
     - 17.72 fJ
     - 14.29 fJ
   * - Energy of a cycle at 10 fF
     - 32.12 fJ
     - 25.96 fJ
   * - Leakage, mean of the six stable states
     - 95.7 pW (52.1 to 116.3 pW)
     - 547.8 pW (361.0 to 696.2 pW)

A C-element can also be built from sg13g2_stdcell gates as
Y = A·B + Y·(A + B), with sg13g2_and2_1 for A·B, sg13g2_or2_1 for A + B and
sg13g2_a21o_1 for the sum, whose A1 input takes Y back. The figures below are an
estimate until the comparison study of the architecture (its Section 9.3) simulates that
circuit with its wiring. They are summed from the kit's own Liberty at the same
slew and load, stage by stage: each first gate is loaded by the a21o_1 pin
that it drives, and the a21o_1 by 10 fF plus its own A1 pin. They come from the
same run of benches/figures/leaves.py.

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

Every check of ``signoff run`` that applies to a leaf passes for nclp_th22_1
and for each of the leaves of Sections 5 to 8. The drawn checks are drc (the
kit's KLayout deck), abutment of every pair of leaves and three kit cells in
every flip, lvs (Magic and netgen), pex, lef and original. The model checks are
logic, liberty and arcs at both corners, and rebuilt pairs the committed LEF,
Liberty and Verilog with the ones just built. The design-time LVS of ``make``
runs the kit's KLayout deck (run_lvs.py) against the xschem netlist. Four
planted faults are caught. A committed LEF moved by one grid step fails
rebuilt, and the first cell_fall table of the typical Liberty halved fails
arcs. The hold1 NMOS of nclp_th23_1 cut in its schematic and layout fails spec
row hold (Section 9), and the weight-2 input of nclp_th34w2_1 exchanged with B
in its schematic and layout fails logic for that cell. The routed check passes
on nclp_demo (Section 11), which places every leaf beside kit gates.

5. nclp_th12_1
==============

5.1 Function
------------

nclp_th12_1 is the completion gate of a dual-rail bit. Y falls (DATA) when A or
B is low and rises (spacer) when both are high, so under NCL+ it is the AND of
its inputs and has no hold state. Its Liberty model is combinational, with
function "A&B". Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - A, B
     - input
     - the two rails of a bit, or two completion signals
   * - Y
     - output
     - falls when A or B is low, rises when both are high
   * - VDD, VSS
     - supply
     - 1.2 V and ground

5.2 Transistors
---------------

The cell is a NAND2 on the internal node ZN followed by the output inverter.
Its devices are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Drain, gate, source
     - W (um)
     - Network
   * - MPS1, MPS2
     - sg13_lv_pmos
     - ZN, A, VDD and ZN, B, VDD
     - 0.72
     - set: either input low drives ZN high
   * - MNR1, MNR2
     - sg13_lv_nmos
     - ZN, A, ns1 and ns1, B, VSS
     - 0.72
     - reset: both inputs high drive ZN low
   * - MNI, MPI
     - sg13_lv_nmos, sg13_lv_pmos
     - Y, ZN, VSS and Y, ZN, VDD
     - 0.74, 1.12
     - output inverter

5.3 Sizing and layout
---------------------

The widths were picked by the sweep of Section 4.3, whose report is
benches/sizing/nclp_th12_1_sizing.txt. The DATA edge goes through one set
device and the spacer edge through the two-device reset stack, so the two
balance with equal widths.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Set and reset width
     - 0.72 um and 0.72 um
   * - DATA and spacer delay at 10 fF (schematic, tt)
     - 99.9 ps and 98.8 ps, mismatch 1.1%
   * - Size
     - 6 sites, 2.88 um by 3.78 um
   * - Area
     - 10.886 um\ :sup:`2`
   * - Wiring capacitance after extraction
     - 2.56 fF
   * - ANTENNAGATEAREA on A and B, ANTENNADIFFAREA on Y
     - 0.1872 um\ :sup:`2`, 0.6324 um\ :sup:`2`

One NMOS strip and one PMOS strip share their gate columns. A four-site cell
does not hold the PMOS strip's three gates and four contacted nodes with the
side margins, and a five-site cell leaves too few channel tracks for ZN and the
three pins, so the cell is six sites wide.

5.4 Timing and power
--------------------

The figures below come from the committed Liberty at an input slew of 18.6 ps
and 10 fF, written by benches/figures/leaves.py into benches/figures/leaves.txt
in the same way as Section 4.5. Beside them stands sg13g2_and2_1, the kit
cell of the same function, from the kit's own Liberty at the same grid point
and corner. Each delay is that of the slower input.

.. list-table::
   :header-rows: 1

   * - Figure
     - nclp_th12_1, typ_1p20V_25C
     - sg13g2_and2_1, typ_1p20V_25C
     - nclp_th12_1, slow_1p08V_125C
     - sg13g2_and2_1, slow_1p08V_125C
   * - Area
     - 10.886 um\ :sup:`2`
     - 9.072 um\ :sup:`2`
     - 10.886 um\ :sup:`2`
     - 9.072 um\ :sup:`2`
   * - DATA delay (Y falls)
     - 86.0 ps
     - 84.2 ps
     - 133.7 ps
     - 128.4 ps
   * - Spacer delay (Y rises)
     - 88.4 ps
     - 98.5 ps
     - 138.5 ps
     - 153.0 ps
   * - Input capacitance, A and B
     - 2.961 fF and 2.911 fF
     - 2.543 fF and 2.536 fF
     - 2.866 fF and 2.813 fF
     - 2.385 fF and 2.365 fF
   * - Energy of a cycle at 10 fF
     - 28.08 fJ
     -
     - 22.75 fJ
     -
   * - Leakage, mean of the stable states
     - 108.2 pW
     -
     - 609.1 pW
     -

nclp_th12_1 trades 20% more area and about 15% more input capacitance than
sg13g2_and2_1 for equal DATA and spacer delays. The kit cell is faster to
DATA, where its output falls, and slower to spacer.

6. nclp_th23_1
==============

6.1 Function
------------

nclp_th23_1 forms the carry of the dual-rail adder. Y falls (DATA) when two or
more of A, B and C are low, rises (spacer) when all three are high, and holds
otherwise. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - A, B, C
     - input
     - the three rails of one sense: A, B and carry in
   * - Y
     - output
     - falls when two or more inputs are low, rises when all are high
   * - VDD, VSS
     - supply
     - 1.2 V and ground

6.2 Transistors
---------------

The set network is the majority network A·B + C·(A + B) in PMOS, and hold1 is
the same network in NMOS, which conducts when at least two inputs are high.
The devices are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Connection
     - W (um)
     - Network
   * - MPS1, MPS2
     - sg13_lv_pmos
     - A from VDD to ps1, B from ps1 to ZN
     - 0.90
     - set, branch A·B
   * - MPS3, MPS4, MPS5
     - sg13_lv_pmos
     - C from VDD to ps2, then A and B in parallel from ps2 to ZN
     - 0.90
     - set, branch C·(A + B)
   * - MNR1, MNR2, MNR3
     - sg13_lv_nmos
     - C, B, A in series from ZN to VSS
     - 0.54
     - reset
   * - MNHY, MNH1 to MNH5
     - sg13_lv_nmos
     - Y from ZN to nh, then the majority network from nh to VSS
     - 0.15
     - hold1
   * - MPHY, MPH1 to MPH3
     - sg13_lv_pmos
     - Y from ZN to ph, then A, B, C in parallel to VDD
     - 0.15
     - hold0
   * - MNI, MPI
     - sg13_lv_nmos, sg13_lv_pmos
     - output inverter
     - 0.74, 1.12
     -

6.3 Sizing and layout
---------------------

The sweep of Section 4.3 (report benches/sizing/nclp_th23_1_sizing.txt) picked
the widths below, with the worst of the six DATA side states and the three
spacer ones.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Set and reset width
     - 0.90 um and 0.54 um
   * - DATA and spacer delay at 10 fF (schematic, tt)
     - 184.8 ps and 179.7 ps, mismatch 2.8%
   * - Size
     - 14 sites, 6.72 um by 3.78 um
   * - Area
     - 25.402 um\ :sup:`2`
   * - Wiring capacitance after extraction
     - 8.94 fF
   * - ANTENNAGATEAREA on A and B, on C; ANTENNADIFFAREA on Y
     - 0.3627 um\ :sup:`2`, 0.2262 um\ :sup:`2`; 0.6324 um\ :sup:`2`

One PMOS strip lies over two NMOS strips on ten shared gate columns. ZN, ph
and nh2 run on Metal2, which the LEF gives as obstructions. MNHY has a drain of
its own, joined to the reset stack's ZN drain by a short Metal1 link. This
costs one site, and it is where the planted fault hold1_cut_th23 cuts the
cell (Section 9).

6.4 Timing and power
--------------------

The figures below come from the committed Liberty at an input slew of 18.6 ps
and 10 fF (benches/figures/leaves.txt). A and B each drive two set devices,
so their input capacitance is near twice that of C.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - DATA delay
     - 168.8 ps (A last)
     - 265.3 ps (A last)
   * - Spacer delay
     - 169.7 ps (B last)
     - 275.6 ps (B last)
   * - Output slew, DATA and spacer
     - 62.1 ps and 67.5 ps
     - 100.9 ps and 106.6 ps
   * - Input capacitance, A, B and C
     - 6.287, 6.416 and 3.685 fF
     - 6.109, 6.243 and 3.573 fF
   * - Energy of a cycle at 10 fF
     - 36.15 fJ
     - 29.09 fJ
   * - Leakage, mean of the 11 stable states
     - 126.7 pW (65.4 to 158.8 pW)
     - 743.8 pW (518.5 to 1336.8 pW)

7. nclp_th34w2_1
================

7.1 Function
------------

nclp_th34w2_1 forms the sum of the dual-rail adder. A has weight 2 and B, C
and D weight 1: Y falls (DATA) when 2·!A + !B + !C + !D ≥ 3, rises (spacer)
when all four inputs are high, and holds otherwise. Its ports are listed
below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - A
     - input
     - weight 2: the carry rail of the other sense
   * - B, C, D
     - input
     - weight 1: the rails of A, B and carry in of this sense
   * - Y
     - output
     - falls when 2·!A + !B + !C + !D ≥ 3, rises when all are high
   * - VDD, VSS
     - supply
     - 1.2 V and ground

7.2 Transistors
---------------

The set network is A·(B + C + D) + B·C·D in PMOS. Its complement, which hold1
draws in NMOS, is (A + B·C·D)·(B + C + D). The devices are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Connection
     - W (um)
     - Network
   * - MPS1 to MPS4
     - sg13_lv_pmos
     - A from ZN to ps1, then B, C, D in parallel to VDD
     - 0.90
     - set, branch A·(B + C + D)
   * - MPS5 to MPS7
     - sg13_lv_pmos
     - B, C, D in series from VDD to ZN
     - 0.90
     - set, branch B·C·D
   * - MNR1 to MNR4
     - sg13_lv_nmos
     - A, B, C, D in series from ZN to VSS
     - 0.48
     - reset
   * - MNHY, MNH1 to MNH7
     - sg13_lv_nmos
     - Y from ZN to nh1, A in parallel with B, C, D in series to nh2, then B, C, D in parallel to VSS
     - 0.15
     - hold1
   * - MPHY, MPH1 to MPH4
     - sg13_lv_pmos
     - Y from ZN to ph, then A, B, C, D in parallel to VDD
     - 0.15
     - hold0
   * - MNI, MPI
     - sg13_lv_nmos, sg13_lv_pmos
     - output inverter
     - 0.74, 1.12
     -

7.3 Sizing and layout
---------------------

The sweep of Section 4.3 (report benches/sizing/nclp_th34w2_1_sizing.txt)
picked the widths below. The slowest DATA edge is the one through the
three-device branch B·C·D.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Set and reset width
     - 0.90 um and 0.48 um
   * - DATA and spacer delay at 10 fF (schematic, tt)
     - 217.7 ps and 218.8 ps, mismatch 0.5%
   * - Size
     - 17 sites, 8.16 um by 3.78 um
   * - Area
     - 30.845 um\ :sup:`2`
   * - Wiring capacitance after extraction
     - 12.9 fF
   * - ANTENNAGATEAREA on A, on B to D; ANTENNADIFFAREA on Y
     - 0.2184 um\ :sup:`2`, 0.3549 um\ :sup:`2`; 0.6324 um\ :sup:`2`

A main pair of strips on ten shared gate columns holds the inverter, the reset
stack beside the parallel group of the set network, the hold devices gated by Y
and the hold groups. A side pair of three columns holds the series branches
B·C·D. ZN, ps1, ph and the inner hold1 nodes run on Metal2. The cell is larger
than nclp_th44_1, which holds the same number of inputs, because its networks
do not form one Euler path.

7.4 Timing and power
--------------------

The figures below come from the committed Liberty at an input slew of 18.6 ps
and 10 fF (benches/figures/leaves.txt). B, C and D each drive two set devices,
so their input capacitance is near twice that of A.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - DATA delay
     - 209.9 ps (B last)
     - 328.0 ps (B last)
   * - Spacer delay
     - 217.8 ps (D last)
     - 355.6 ps (D last)
   * - Output slew, DATA and spacer
     - 64.6 ps and 77.5 ps
     - 104.6 ps and 123.5 ps
   * - Input capacitance, A to D
     - 3.418, 6.178, 6.740 and 6.258 fF
     - 3.312, 6.013, 6.590 and 6.087 fF
   * - Energy of a cycle at 10 fF
     - 35.28 fJ
     - 28.31 fJ
   * - Leakage, mean of the 23 stable states
     - 139.5 pW (70.3 to 190.7 pW)
     - 680.4 pW (516.5 to 1440.8 pW)

8. nclp_th44_1
==============

8.1 Function
------------

nclp_th44_1 is the four-input C-element of the completion tree. Y falls (DATA)
when A, B, C and D are all low, rises (spacer) when all four are high, and
holds otherwise. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - A, B, C, D
     - input
     - four completion signals
   * - Y
     - output
     - falls when all are low, rises when all are high
   * - VDD, VSS
     - supply
     - 1.2 V and ground

8.2 Transistors
---------------

The networks on ZN follow Section 4.2, each widened to four inputs. Its devices
are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Connection
     - W (um)
     - Network
   * - MPS1 to MPS4
     - sg13_lv_pmos
     - A, B, C, D in series from ZN to VDD
     - 0.96
     - set: every input low drives ZN high
   * - MNR1 to MNR4
     - sg13_lv_nmos
     - A, B, C, D in series from ZN to VSS
     - 0.42
     - reset: every input high drives ZN low
   * - MNHY, MNH1 to MNH4
     - sg13_lv_nmos
     - Y from ZN to nh, then A, B, C, D in parallel to VSS
     - 0.15
     - hold1
   * - MPHY, MPH1 to MPH4
     - sg13_lv_pmos
     - Y from ZN to ph, then A, B, C, D in parallel to VDD
     - 0.15
     - hold0
   * - MNI, MPI
     - sg13_lv_nmos, sg13_lv_pmos
     - output inverter
     - 0.74, 1.12
     -

8.3 Sizing and layout
---------------------

The sweep of Section 4.3 (report benches/sizing/nclp_th44_1_sizing.txt) picked
the widths below. The set width sits at the top of the sweep, where the
four-device PMOS stack still balances the reset stack within the 30% limit, so
no parallel fingers are drawn.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Set and reset width
     - 0.96 um and 0.42 um
   * - DATA and spacer delay at 10 fF (schematic, tt)
     - 216.1 ps and 203.4 ps, mismatch 6.3%
   * - Size
     - 13 sites, 6.24 um by 3.78 um
   * - Area
     - 23.587 um\ :sup:`2`
   * - Wiring capacitance after extraction
     - 7.79 fF
   * - ANTENNAGATEAREA on A to D, ANTENNADIFFAREA on Y
     - 0.2184 um\ :sup:`2`, 0.6324 um\ :sup:`2`

Every transistor lies in one NMOS and one PMOS strip on shared gate columns:
the inverter, the hold gates of A and Y, the ZN node, the series stacks and the
hold gates of D, C and B. ZN crosses the channel on a GatPoly jumper, and a
GatPoly bridge joins the D columns of the stacks and of the hold networks.

8.4 Timing and power
--------------------

The figures below come from the committed Liberty at an input slew of 18.6 ps
and 10 fF (benches/figures/leaves.txt). Each delay is that of the slowest
input.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - DATA delay
     - 213.6 ps (C last)
     - 335.8 ps (C last)
   * - Spacer delay
     - 215.4 ps (A last)
     - 355.0 ps (A last)
   * - Output slew, DATA and spacer
     - 65.8 ps and 75.7 ps
     - 106.7 ps and 121.1 ps
   * - Input capacitance, A to D
     - 3.725, 3.721, 3.674 and 3.317 fF
     - 3.621, 3.617, 3.564 and 3.205 fF
   * - Energy of a cycle at 10 fF
     - 32.24 fJ
     - 25.89 fJ
   * - Leakage, mean of the 30 stable states
     - 96.7 pW (45.2 to 147.8 pW)
     - 531.2 pW (320.3 to 1005.5 pW)

9. Hold bench
=============

A leaf with hysteresis must keep Y at its rail for as long as its inputs stay
in a hold state. The hold bench checks this on the extracted netlists at both
corners. Its deck is written by tokring.hold from cells/functions.txt for the
cells of the build (build/benches/hold.spice), and ``signoff run`` simulates it
as bench hold with spec row hold.

Each cell is driven by its own piecewise-linear sources through every hold
state that single-input moves reach. A state with Y = 1 is entered from spacer
and a state with Y = 0 from DATA, one input at a time with 50 ps ramps, so no
vector on the way drives Y to the other level. Each state is held for 20 us,
and the largest deviation of Y from its rail is measured from 5 ns after the
last ramp to the end of the hold. The transient uses gear integration with a
maximum step of 50 ns, because trapezoidal integration rings by about 0.5 mV
after each edge, far above the leakage offset that is measured. Spec row hold
bounds the worst deviation over every state of every cell at 10% of VDD.

The hold states of each leaf are listed below. The cells run side by side in
one transient of 560 us.

.. list-table::
   :header-rows: 1

   * - Cell
     - Hold states
   * - nclp_th12_1
     - none
   * - nclp_th22_1
     - 4
   * - nclp_th23_1
     - 6
   * - nclp_th34w2_1
     - 14
   * - nclp_th44_1
     - 28

The worst deviation of the run in CI, over all 52 states, is given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst deviation of Y
   * - typ_1p20V_25C
     - 6.5e-05% of VDD (0.8 uV)
   * - slow_1p08V_125C
     - 1.8e-04% of VDD (1.9 uV)

A cut of the hold1 NMOS (the one gated by Y) is seen by the bench. With Y = 1
held, the set PMOS out-leaks the reset stack at the slow corner, so ZN rises and
Y falls within microseconds, well inside the 20 us hold. The planted fault
hold1_cut_th23 cuts that device in the schematic and the layout of nclp_th23_1,
and spec row hold fails on it. In signoff's run of that fault, Y fell the
whole way from 1.08 V to 0 V (100.0% of VDD) in each of the three Y = 1 hold
states at the slow corner, crossing half VDD 4.0 us to 5.0 us into the hold.
At the typical corner it moved by 0.029% of VDD (0.35 mV) within the 20 us.
The crossing times come from a second ngspice run of the fault's slow-corner
deck with a WHEN measurement added for each of those states.

A cut of the hold0 PMOS is a blind spot of the bench. With Y = 0 held, leakage
already holds ZN at the level that the hold0 PMOS would hold, so no hold time
shows the cut. It is therefore not planted as a fault.

The worst deviation was compared once with a second method. For nclp_th22_1 at
the typical corner, tests/test_hold.py runs the deck in ngspice with Y printed
at every time point and finds each state's least and greatest value in Python.
Both agree with the deck's measurements to every printed digit.

10. Characterisation
====================

10.1 Method
-----------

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
output. Each edge follows the same history. It starts from the DC operating
point of a forced state (one whose outputs every input drives, reached by the
fewest moves), the side inputs then move into the side state with 50 ps
edges, all together where no order of them moves an output, and 1 ns after
their ramp the measured input ramps. The side inputs' moves are the same for
every point of an arc in one side state, so they run once, in a transient of
their own (the walk) at 1 fF that stops 0.1 ns before the measured ramp would
start, and ngspice writes every node of the cell there. Each point of that
arc and side state is then one transient whose operating point holds every
node of the cell (the outputs and the nets inside, not the devices' internal
nodes, which follow from them) at those voltages with ``.ic``, and whose
measured input ramps 0.1 ns after it starts. A stack node that the walk left
off its settled level thus starts there, as it would 1 ns after the side
inputs' move. Where no side input moves (nclp_th12_1), each point starts from
the forced state's operating point. The test suite runs one point of
nclp_th22_1 both ways, with the walk in the point's own transient and from the
walked state, and holds their delays and slews within 0.2% and their energies
within 2%; it also runs two arcs' points in one session and holds each within
0.01% of its run alone. Before this change one transient held both edges of
an input: the side inputs moved one at a time into the DATA arc's side state,
the input fell, they moved into the spacer arc's side state, and the input
rose, with 1 ns plus 30 ps per femtofarad after every edge. Section 12.2
gives what that changed. A first form of this change started each edge from
the side state's own operating point, with no side input moving; a stack node
then sat at its settled level, nclp_th23_1's slew at 96.6 ps and 1 fF came
out 8.6% slower, and signoff's arcs check failed on it.

The side inputs' window must see the output within 0.05% of VDD of its
held level over its last fifth, or it is doubled as below. The measured
edge's window runs from the start of its ramp to the end of the transient. A window may end once, over its last fifth (the part that gives the
standing current), the output stays within 0.05% of VDD of its rail, and the
standing current of the supply, and at 18.6 ps of the input, differs between
the two halves of that fifth by less than 1% of the edge's charge, or 0.01 fC.
The supply's standing current leaves out the load's own current, C times the
output's rise over the span. The windows are predicted: every side state of
every arc is first run at the two extreme grid points with a window of 1 ns
plus 30 ps per femtofarad after the ramp (the pilots). For the chosen state,
the time from the input's 50% crossing to the settled output is taken as
straight in the load between the two pilots; the window is 1.25 times that
time plus half the ramp, and at least the ramp plus 0.3 ns, over 0.8. A point
whose window has not settled is run again with its window doubled, at most
four runs in all; then the characteriser stops with an error that names the
cell, arc, corner and point. Where an arc has several side states, each
state's pilot delays are scaled by the greatest at that point, and the state
with the largest sum is run over the rest of the grid and written. The
chosen state's two pilots are its entries at the extreme points: they are the
same edge from the same history as the grid would run, in a longer window
that ends once the output and the currents have settled, so the grid does not
run them again. Each arc of nclp_th22_1 has one side state, B low for A
falling and B high for A rising.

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
build/char/CELL/CORNER/. One process holds the transients of every point that
starts with the outputs at the same levels (the falling arcs, or the rising
arcs, of a leaf): two processes for the walks, two for the pilots and two for
the grid, at each corner. The walks' processes hold one set of nodesets for
the forced state's outputs. In the others the ``.ic`` values are parameters,
and the points are ordered by arc and side state; where the walked state
changes, ``alterparam`` sets the new values and ``reset`` makes ngspice take
them, which costs about a quarter of a new process's model loading. Every transient
is bounded by a count of 40000 time points (``stop after``), with a largest
step of 50 ps and a step argument of 20 ps. A failed, missing, truncated or
unparsed result stops the characteriser with an error that names the cell,
arc, corner and grid point. Nothing is written to build/char/CELL/CORNER.json
until every point of that corner has passed, and the Liberty and Verilog
writers read only those files. Each run lists its processes in
build/char/CELL/CORNER.runs.txt, with their points, wall, user and system
time, ngspice's analysis time (elapsed) and time points, the simulated span and the
Python time of the job.

10.2 Views
----------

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

10.3 Second figures
-------------------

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
   * - Energy of Y falling from A, 2507.4 ps, 23.4 fF, typ_1p20V_25C
     - 14.45 fJ
     - 14.43 fJ, benches/energy/th22_energy.spice
     - 10%
   * - Energy of Y rising from A, same point
     - 7.13 fJ
     - 7.17 fJ, same deck
     - 10%
   * - Input capacitance of A, typ_1p20V_25C
     - 4.369 fF
     - 4.022 fF, hand calculation (tokring/handcap.py)
     - 30%

The deck integrates the supply current over each edge alone. A swap of the
rise and fall tables would put the Liberty 51% below the deck on the falling
edge and 102% above it on the rising edge. The point lies off the tables'
diagonal (index 6, 1), so a table written transposed fails as well: at
index 1, 6 the falling table holds 11.55 fJ, 20% below the deck, and the
rising one 6.59 fJ, 8% below. Before this change the point was 96.6 ps and
23.4 fF (index 1, 1), where a transposed table reads the same value and
passes; tests/test_energy_split.py now transposes the built tables and
expects the comparison to fail. The hand calculation sums, for
the four devices whose gate is A, the channel, overlap and fringe capacitance
from the kit's PSP parameters and effective lengths, plus 1.674 fF of
extracted wiring on A. It leaves out the bias dependence of the gate charge.

11. nclp_demo
=============

11.1 Design
-----------

nclp_demo places and routes the leaves in a block of sg13g2_stdcell gates, so
that they are shown to work with OpenROAD, the kit's DRC deck and LVS in a real
layout. It holds two self-timed parts, each with a clocked source and sink: a
two-phase Muller pipeline of eight nclp_th22_1 stages, and a 3-bit dual-rail
adder of nclp_th23_1 and nclp_th34w2_1 gates whose completion is formed by
nclp_th12_1 and nclp_th44_1 gates.

In the pipeline, stage i takes the output of stage i-1 on A and the inverted
output of stage i+1 on B, so it passes a transition forward only when the
stage after it has taken the last one.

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

The adder is a ripple-carry adder in the NCL+ encoding. Bit i forms its carry
out with COT = TH23(AT, BT, CIT) and COF = TH23(AF, BF, CIF), and its sum with
ST = TH34W2(COF, AT, BT, CIT) and SF = TH34W2(COT, AF, BF, CIF), in which the
weight-2 input is pin A. The carry out of bit i is the carry in of bit i+1.
An nclp_th12_1 on each of the four result bits (S0, S1, S2 and the carry out)
is low when that bit holds DATA, and an nclp_th44_1 over the four gives the
completion, which is low when every result bit holds DATA and high when every
one holds spacer. The adder has no register of its own, and its sum gates are
input-complete, so the completion says DATA only once every operand rail has.

The adder's source and sink work a four-phase handshake on the completion,
which enters the clock domain through a two-flop synchroniser of
sg13g2_dfrbpq_1 flops. The operands come from an 8-bit LFSR
(x^8 + x^6 + x^5 + x^4 + 1, seeded with 1), whose bits 2 to 0 give a, bits 5
to 3 give b and bit 6 the carry in. When the synchronised completion shows
spacer the source drives the operands as DATA, and when it shows DATA the
source drives spacer and steps the LFSR. Every rail has its own flop, which
is held at spacer through reset, so no leaf starts in an unknown hold state.
An addition takes six clock cycles, and every 255 additions the operands pass
through all 128 combinations.

The sink reads the four result bits on the cycle that the synchronised
completion turns to DATA. The source launches spacer on the same edge, so the
LFSR still holds the operands of the sum being read. A result is counted as
wrong when a bit has both rails low (illegal) or both high, or when the 4-bit
sum differs from a + b + carry in. The count of wrong results stops at 255.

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
   * - adds[15:0]
     - output
     - additions read by the adder's sink, modulo 2^16
   * - add_errors[7:0]
     - output
     - wrong or illegal sums read by the adder's sink, held at 255

11.2 Constraints
----------------

The clocked part is timed at the typical corner to a 5 ns clock with 0.1 ns of
uncertainty. Inputs and outputs are given 20% of the period, and the reset
input is a false path because it is synchronised. The pipeline has no clock,
and each pair of neighbouring stages forms a loop through a TH22 and a NOR2.
The SDC disables the B-to-Y arc of every TH22 and the A-to-Y arc of each
inner stage's NOR2, the two arcs that carry an acknowledge, and declares the
paths into the first flop of each synchroniser false, so no timed path runs
through the pipeline.

The adder has no loop. The path from its completion into the first
synchroniser flop is false, and the paths from the source's rail flops
through the leaves to the sink's counters are ordinary paths of the 5 ns
clock. The summary step fails the build when a timed path runs through a
TH22, or when none runs through a TH23 or TH34W2 gate.

OpenSTA 3.1.0 levelizes the timing graph without the SDC and cuts each loop
itself, where its depth-first search from the sorted start points first
closes it. Where the search reaches the reset's hold signal before the
source's request, it enters stage 0's loop at its NOR2 and cuts the NOR2's
A-to-Y arc. In the routed netlist of this block's CI run, OpenSTA reports 13
cut arcs: that NOR2 arc, and the B-to-Y arcs of the TH22s of stages 1 to 6,
two for each TH22 because its Liberty gives B to Y one timing group for each
state of A. An earlier netlist of this block had them on
the A-to-Y arcs of stages 1 to 7 instead. The summary step therefore fails
the build when a cut lands anywhere but on one of the two acknowledge arcs
that the SDC disables.

11.3 Floorplan and power grid
-----------------------------

The die is 200.64 um by 201.60 um. The core is 161.28 um by 162.54 um, which
is 336 sites in each of 43 rows, with 19.68 um left and right of it, 18.90 um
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

11.4 Results
------------

The table below gives the cells of the routed block, from build/block/summary.txt
of the ``make block`` run that drew the picture below (OpenROAD 26Q2, OR_SEED
1).

.. list-table::
   :header-rows: 1

   * - Kind
     - Cells
   * - NCL+ leaves (8 nclp_th22_1, 6 nclp_th23_1, 6 nclp_th34w2_1, 4 nclp_th12_1, 1 nclp_th44_1)
     - 25
   * - Flip-flops (sg13g2_dfrbpq_1)
     - 97
   * - Clock buffers
     - 17
   * - Other buffers and inverters
     - 122
   * - Logic gates
     - 215
   * - Tie cells
     - 1
   * - Fill cells
     - 4757

The placed cells cover 9301 um2, 35.5% of the core. At the typical corner and
a 5 ns period the worst setup slack is 2.585 ns and the worst hold slack
0.091 ns, with no slew or capacitance violation, and the global router's
antenna check finds no violation. ``signoff run`` passes its
routed check on the final GDS: every row cell is used as now drawn, the kit's
KLayout DRC deck finds nothing, and LVS matches every device.

.. image:: nclp_demo.png
   :width: 60%

The picture is drawn by KLayout in batch (``make picture``) from the final GDS,
with the platform's layer properties.

11.5 Functional run
-------------------

The netlist that the flow writes after routing is simulated by Icarus Verilog
with the kit's cell models, the project's Verilog models of the leaves and
their specify delays. The kit's models put ``ifnone`` before edge-sensitive
paths, which the language forbids and Icarus refuses, so a copy under build/
drops those lines. Every path delay of the kit's models is zero, so only the
leaves delay a signal, and a hazard that real gate delays would expose can pass
unseen. No SDF from the routed block is annotated.

The testbench holds reset for 4 cycles, runs 80,000 cycles of 5 ns, and prints
the cycle and all four counters whenever one of them moves. A Python model of
both sources and sinks, their synchronisers, the pipeline and the adder
predicts the same list. It settles the pipeline and the adder between clock
edges, each leaf of the adder from its threshold and input weights, so that
the completion follows from the rails that the source drives. The two lists
must agree at every cycle, the final count and adds must lie within a band of
0, and add_errors must be 0. For this run the model predicts 37,486 moves, a
final count of 20,157 and 13,333 additions without an error.

The run is shorter than the 270,000 cycles of the block's first form, because
the adder's flops and gates roughly triple the time that Icarus takes for a
cycle. The 16-bit counters therefore no longer wrap within it, and the model's
wrap of the count is tested on its own over 270,000 cycles.

Its tests run the same comparison for 300 cycles on copies of the routed
netlist with one fault each. A stage whose acknowledge is tied low stalls the
counter at 0, and every other copy parts from the model within those cycles:
a bypassed stage, a one-flop synchroniser on either side, a sink that reads
the fourth stage, count[0] or count[3] stuck at 0, and a TH22 model replaced by
a buffer.

In the adder, the weight-2 input of adder[1].sum_false exchanged with its B
input makes the sink count wrong sums. The same exchange on any of the six sum
gates parts from the model, and a model with the same exchange follows the
netlist at every cycle. Most such exchanges leave both rails of a bit at spacer
for some operands, which stalls the adder before a sum is read wrong.

A result bit left out of the completion is not caught. Every bit settles within
a few leaf delays, long before the sink reads it, so the missing bit changes
neither the timing nor a sum, and its test is marked as an expected failure.
When that bit is also delayed by 20 ns the sink counts wrong sums, while the
same delay with the completion intact only slows the adder.

12. Budgets
===========

CI must finish within 60 minutes on two cores. The figures below come from one
run of ``.ci/run`` on a clean clone of commit 9add724, restricted to two cores
with ``taskset -c 0,1``, on 2026-12-21. It took 15 min 4 s in all. The steps
overlap, because ``make -j2`` starts the flow of nclp_demo beside the
characterisation, so the rows below do not add up to the total.

.. list-table::
   :header-rows: 1

   * - Step
     - Time in that run
   * - Characterisation of the five leaves at two corners
     - 366.2 core-s (6.1 core-minutes), from the characteriser's own log
   * - nclp_demo through OpenROAD-flow-scripts
     - 344 s of wall time
   * - pytest (722 tests and one expected failure)
     - 38 s of wall time
   * - ``signoff run signoff/nclp.toml``
     - 275 s of wall time, from the times of its output files
   * - ``.ci/run`` as a whole
     - 904 s

Within ``signoff run`` the longest checks were arcs (189 s), spec (168 s),
logic (167 s), routed (142 s), abutment (128 s) and faults (85 s), most of
them side by side. A second run of the same kind, on commit 1d91197 an hour
later, took 1151 s in all, 452.4 core-s (7.5 core-minutes) in the
characterisation, 461 s in the flow and 359 s in ``signoff run``: the machine
ran everything slower, so the issue's bound of 6.5 core-minutes in the
characteriser's log of a two-core CI run held in the first run and not in the
second. A third, on commit 4c2e6dd, took 1147 s, with 514.1 core-s (8.6
core-minutes) in the characterisation and 435 s in the flow. The first run of this table, on the commit that added the
leaves of Sections 5 to 8, took 1321 s, 898 core-s of it in the
characterisation.

12.1 Where the characterisation's time goes
-------------------------------------------

The figures below are the characteriser's own logs (build/char/CELL/CORNER.runs.txt)
of two runs made side by side on this machine on 2026-12-21: the
characteriser of commit 9a3d239 on cores 2 and 3, and this change's on cores 4
and 5, each as ``make -j2 characterise`` does it (two leaves at a time, each
with two ngspice workers). A table point is one grid point of one arc.
Core-seconds are ngspice's user and system time. They are noisy on this
machine: the same commit's characteriser took 793.8, 939.8 and 761.2 core-s
in three runs of the day, and 603.5 and 616.8 core-s on the day before, so
only runs made side by side are compared.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Table points
     - Before: core-s (a point)
     - After: core-s (a point)
   * - nclp_th12_1
     - 392
     - 18.9 (0.048)
     - 19.9 (0.051)
   * - nclp_th22_1
     - 392
     - 50.7 (0.129)
     - 31.3 (0.080)
   * - nclp_th23_1
     - 588
     - 138.5 (0.236)
     - 70.1 (0.119)
   * - nclp_th34w2_1
     - 784
     - 294.8 (0.376)
     - 119.6 (0.153)
   * - nclp_th44_1
     - 784
     - 258.3 (0.329)
     - 91.9 (0.117)
   * - All five, two corners
     - 2940
     - 761.2 (12.7 core-minutes)
     - 332.8 (5.5 core-minutes), 0.437 of before

The same comparison was made three more times on this day: once more side
by side (859.3 and 415.9 core-s, 0.484), and twice one after the other on
cores 2 and 3 (761.3 and 379.7 core-s, 0.499; 785.8 and 377.1 core-s, 0.480).
Over the four runs this change takes 0.44 to 0.50 of before, 0.475 on
average, so the issue's 0.45 is missed, and signoff/pending says so. Looser
tolerances would meet it but lose accuracy: with chgtol at 1e-15 instead of
1e-16, nclp_th23_1's grids took 29% fewer time points, and its slews moved
from within 0.74% to within 2.44% of a reference run with trtol 0.02 and a
5 ps step; with trtol 1 instead of 0.15, from within 0.67% to within 2.72%.

Two earlier forms of this change, measured the same way, took 0.49 to 0.50
of before (each edge in a transient of its own with the side inputs' moves,
on the day before) and 0.466 (with each arc's walk run once, but one ngspice
process for each arc and side state, on this day). The first form of all,
which started each edge in its side state with no side input moving, took
0.42 and failed signoff's arcs check (Section 10.1). nclp_th12_1 gains
nothing: it has no side input to move, and its old runs were already short.

Where it went before, read from the logs and waveforms of commit 9a3d239's
run of 603.5 core-s on the day before:

- ngspice took almost all of it. Reading and measuring the waveforms of one
  process of seven transients took 0.06 s of Python against about 4 s of
  ngspice. Each of the 292 processes spent 0.17 s loading the kit's models.
- The side-state search (the extreme points of arcs with several side
  states) took 48 core-s, 8%; the full grids took 545 core-s; the leakage
  operating points 11 core-s.
- Time went with time points, at about 0.2 ms each, and most time points
  were not on a measured edge. In one transient of nclp_th34w2_1 (329.4 ps,
  slow corner), four of the six edges only moved side inputs. Each 50 ps
  side-input ramp took about 40 time points, and each edge's fixed settling
  (1 ns plus 30 ps per femtofarad) took 20 to 220 more at the 50 ps step
  limit, so that 1 fF took 555 time points over 7.8 ns and 300 fF took 1604
  over 61.6 ns. nclp_th44_1 moved three side inputs, one at a time, before
  each measured edge. The waveforms of the grids held 1.26 million time
  points.

What this change did, by the logs of the run in the table:

- The side inputs move together and settle for 1 ns, whatever the load, and
  their moves into each arc's side state run once (the walk, Section 10.1),
  not once for each of the 49 points. In the form before the walk ran once,
  about 90 of the 270 time points of a point's transient were the walk's.
- The windows of the measured edges end when the output and the currents
  have settled (Section 10.1), not after a fixed time. Read off the old
  waveforms, the least window in which the output has settled within 0.05%
  of VDD before its last fifth is 0.3 to 0.65 of the old one at the typical
  corner and 0.45 to 0.92 at the slow corner.
- The chosen side state's pilots are the grid's entries at the two extreme
  points, so 2 of each arc's 49 points are not run twice.
- Each ngspice process loads the kit's models in about 0.23 s on this
  machine. There are 68 processes in all, where there were 292: two for the
  walks, two for the pilots, two for the grid and one for leakage at each
  corner of each leaf (nclp_th12_1 has no walk).
- The walks took 8.2 core-s, the pilots 28.2, the grids 286.0 (1.4 of it in
  points run again) and the leakage 10.5. The jobs' Python took 10.1 s of CPU
  in all. The waveforms held 670 thousand time points.

12.2 What the change moved
--------------------------

``benches/characterisation/compare.py`` compares every table entry of the
Liberty files of commit 9a3d239 with the committed ones. The largest change
of each kind is below, in per cent, with how many of the leaf's 196 to 392
delay entries moved by more than 1% or 0.5 ps. With ``--reference CORNER``
it simulates every such entry again with a 5 ps largest step and four times
the pilot's settling time, with the side inputs' moves in the same transient
rather than from a walked state; the last column gives how many it ran, how
many of them are nearer the new entry and how many nearer the old, and the
largest difference of the reference from the new entry, in per cent. The
figures are from its runs of 2026-12-21 on each corner (``compare.py OLD.lib
lib/tokring_nclp_CORNER.lib --reference CORNER --jobs 2``), which list every
entry in build/compare/CORNER.txt.

.. list-table::
   :header-rows: 1

   * - Leaf, corner
     - Delay (entries moved)
     - Slew
     - Energy
     - Capacitance
     - Simulated again: nearer new, nearer old, largest from new
   * - nclp_th12_1, typ
     - 1.37 (35)
     - 1.05
     - 2.62
     - 1.78
     - 35: 32, 3, 0.17
   * - nclp_th12_1, slow
     - 1.31 (42)
     - 1.10
     - 7.56
     - 1.74
     - 42: 41, 1, 0.14
   * - nclp_th22_1, typ
     - 0.10 (4)
     - 0.25
     - 0.57
     - 0.36
     - 4: 4, 0, 0.03
   * - nclp_th22_1, slow
     - 0.14 (37)
     - 0.23
     - 7.18
     - 0.40
     - 37: 35, 2, 0.05
   * - nclp_th23_1, typ
     - 1.95 (210)
     - 1.07
     - 3.08
     - 0.64
     - 210: 209, 1, 0.13
   * - nclp_th23_1, slow
     - 2.11 (224)
     - 1.22
     - 7.39
     - 0.73
     - 224: 224, 0, 0.10
   * - nclp_th34w2_1, typ
     - 2.59 (244)
     - 0.39
     - 3.27
     - 2.12
     - 244: 239, 5, 0.18
   * - nclp_th34w2_1, slow
     - 2.49 (279)
     - 0.50
     - 8.77
     - 1.75
     - 279: 276, 3, 0.13
   * - nclp_th44_1, typ
     - 2.60 (237)
     - 0.63
     - 4.13
     - 2.96
     - 237: 235, 2, 0.18
   * - nclp_th44_1, slow
     - 2.56 (300)
     - 0.80
     - 9.48
     - 3.08
     - 300: 285, 15, 0.13

Most delay entries of the three- and four-input leaves moved by more than
the issue's 1% or 0.5 ps, by up to 2.6%, in both senses. The largest are at
18.6 ps and 1 fF, and they come from the history before the edge: a rising
arc used to follow a falling edge of the same input in the same transient,
and every edge followed the side inputs by 1 ns plus 30 ps per femtofarad;
now each edge follows only the side inputs' move from a forced state, by
1 ns. A node inside the stack keeps drifting for microseconds after the side
inputs move: the old characteriser, run once at nclp_th34w2_1's D rising
(96.6 ps, 1 fF, typical) with the side inputs left 1, 10 and 100 ns, gave
207.3, 209.3 and 211.2 ps. nclp_th22_1, whose history is nearly the same
both ways, moved by at most 0.14%.

Of the 1612 moved entries, 1580 are nearer the new entry and 32 nearer the
old; every reference lies within 0.18% of the new entry. The reference
follows the new history, so it tests the step limit, the windows and the
restart from a walked state, not which history is right: the 32 nearer the
old are long delays that moved by more than 0.5 ps but by less than 0.3%,
within the reference's own spread of the new. signoff's arcs check, which
moves the side inputs 2 ns before the edge, passes every leaf at both
corners. The rise energies at heavy loads changed most (up to 9.5%): they are
the small difference of the supply's energy and the load's
C·VDD\ :sup:`2`, the old windows ended while the output was still within
0.03% of VDD of its rail, and the load's last current was counted as
standing current.


The five leaves took 6.1 and 7.5 core-minutes in the two two-core CI runs
above (0.125 and 0.154 core-s a table point) and 5.5 in the side-by-side run
of Section 12.1, against
the 12 core-minutes that the architecture's budget (Section 11) gives to all
seven leaves. The register bits' cost will be measured when they come.
