Layout
======

The whole buffer is one cell, ``ataslewbuffer``, drawn by one Magic script,
``layout/ataslewbuffer.tcl``. Every device comes from the kit's generators
(``sky130::<device>_draw``), each in a subcell of its own, and the script places them
in rows and wires them with straight metal. ``make layout`` writes
``build/layout/ataslewbuffer.gds`` and its LEF abstract ``build/layout/ataslewbuffer.lef``
and prints the cell size, and ``make layout-png`` draws ``doc/layout.png`` from the GDS.

.. image:: layout.png

Sizes and placement
-------------------

Every size sits in the table at the top of the script: W and L as in ``cells/``, and
the number of fingers or resistor segments as drawn. LVS merges parallel fingers and
series segments and then holds W and L to the schematic within 1 %, so a resize in
``cells/`` is a table edit, and LVS fails until the table follows. The large devices
are drawn with fewer and wider fingers than a unit device would give, to even out the
row heights, and the schematic gives the same finger counts, because the models bin
by finger width. Below about 7 um that is not enough, because the kit's models take the
width effects of a multi-finger device from its total width, so the schematic gives
M20's 1 um fingers as separate instances, as the extraction does. M14 has 20 um fingers and M13 10 um fingers, so the pull-up mirror
matches by width and not finger for finger. A new device needs a line in the table
and a place in a row.

The rows, from the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - 1, n-well islands
     - MR with M18 (well on inn), then dummy, M1, M2, M2, M1, dummy (ABBA), then M5
       and M6 interdigitated in one diffusion (well on x2)
   * - 2, deep n-well
     - p-well regions on x1a (M19 M15 M9 M7), x1a (half of M4), x1b (both halves of
       M3), x1a (the other half of M4), x1b (M8 M10 M20D M20) and x3 (M11 M17)
   * - 3, substrate
     - R1 and R2 interleaved, and RF
   * - 4, substrate and n-well
     - Rw, then M14, M13, M14 in wells of their own, then CB1 and CB2
   * - 5, substrate and n-well
     - the bias servo and floor NMOS (MG, MLD, MLS, MCL), the vss-body clamps and
       switches with the control NMOS, the vdd island (ML, MF, control PMOS, clamps,
       MS18) and CC

ML and MF have their gates on their sources, and the script joins such a gate to its
source strips on metal1 as it joins a diode's gate to its drain, because a stub of its
own would sit 0.12 um from the source's stub. The two damping plates CB1 and CB2 are 22
um wide and 30 um tall, so that they fit at the end of row 4 without widening the
cell.

Every PMOS whose well is not vdd has an n-well island of its own net in plain
substrate. Every NMOS whose body is not vss sits in a p-well region of its body net
inside the one deep n-well, whose n-well ring and the n-well strips between the
regions are tied to vdd. Rows are kept 5 um apart, so that no n-well comes within
4.5 um of the deep n-well.

Matching
--------

The input pair is split into four halves of six fingers in islands of their own, ABBA
with the A wells on inp and the B wells on inn, and a one-finger dummy at each end. The
halves are copies of one another, so each sees the same metal, and no spine passes over
the row.

The script lines rows 1 and 2 up on the pair's axis. The table ``axis_sets`` names a
set of devices in each row (M1 M2, and M3 M4 M7 M8 M9 M10), and every row with a set is
shifted until the middle of its set lies on the rightmost of these middles. Row 2 is
drawn symmetric about its set's middle: M9 M7, half of M4, M3 M3, half of M4, M8 M10.
The x1a region of the left M4 half is split from M7's, so that M7 and M8 meet their
well edges at one distance. In the drawn cell the axis is at x = 68.21 um, M7 and M8
sit 28.42 um either side of it, M9 and M10 38.67 um, and M3 and M4 share their centroid
on it.

M5 and M6 have 25 um fingers, 8 and 9 of them, so the 20:22.5 ratio is a finger count.
They share one diffusion of 17 fingers and their sources, and the script chooses which
device owns each drain strip so that the two centroids meet, with the fewest
neighbouring strips of one device. From the left the drain strips are M6, M5, M6, M5,
M6, M5, M6, M6, M5, and the last strip on the right is a source. The schematic gives
each device half of every source strip that it shares.

M20D is one finger of 1 um, and M20 is 50 fingers of that width, drawn as five stacked
rows of ten in one guard ring, so that the boost ratio of 50 holds by finger count too. The
strips of the stacked rows line up, so one stub joins each column.

M13 and M14 share a centroid (M14, M13, M14), and R1 and R2 alternate segment by
segment.

Wiring
------

Each device terminal sends one straight metal2 stub up into a channel above its row,
where every net of the row has one metal3 track. The stubs also strap the fingers of
a device, and a metal1 strap joins its gate contacts. Nets that reach more than one
channel are joined by metal4 spines, which run over the left end of the rows and keep
clear of the MIM capacitors and of the axis sets. They start at the channel above row
1, in the columns of MR, and pass over M19 in row 2 and the left ends of rows 3 to 5.
The capacitors come up on metal4, and the channel tracks keep 1.34 um from their
plates. The ports are labelled on their metal3 tracks in the top cell.

The script gives each port label its direction and use, and Magic writes the abstract
with ``lef write -hide``: the labelled tracks become the pins, and every other shape,
the stubs and spines of the port nets included, becomes obstruction. A net labels only
its first track, so vdd and vss have one pin each although they have tracks in several
channels.

R1 and R2 alternate segment by segment, R1 jumpered on metal1 and R2 on metal2. Each
0.35 x 20 um segment adds one end resistance of the kit's model (590 ohm), so the
extracted resistors are about 3 % higher than the one-piece resistors of the schematic.

Checks
------

``signoff run signoff/ataslewbuffer_layout.toml`` judges the drawn cell: DRC in the
kit's KLayout deck and in Magic's full rules, LVS against ``cells/``, the
capacitance-only extraction, the LEF abstract (size, pins on their own nets, every
piece of metal under a pin or an obstruction), the cell area against the 30,000 um2
target, and the supply current of the extracted buffer. signoff wants one row measured
by a testbench in a configuration of this kind, so the row iq_drawn runs ``benches/iq.sp``, which
probes no device, because the extraction does not keep their names. The planted fault
``tests/faults/m1_half_well_on_inn.patch`` ties one M1 half's island to inn, and LVS
refuses it.

The sign-off configuration ``signoff/ataslewbuffer.toml`` names the same GDS as the
layout of ``ataslewbuffer``, so every testbench there simulates the extracted netlist
(``signoff extract signoff/ataslewbuffer_layout.toml ataslewbuffer`` writes it to
``build/extracted/ataslewbuffer.spice``). Its largest loads, 0.3 to 0.45 pF each and
mostly well and junction capacitance, are on out, x1a, x1b, x2 and x3. The
figures of the drawn buffer are in the README, and the cell's own below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cell
     - 182.49 x 153.10 um, 27,939 um2
   * - supply current of the extracted buffer, tt, 0 / 27 / 70 C
     - 2.08 / 2.24 / 2.65 uA (sign-off run)

After the matching above was drawn, and before the boost moved to M14's gate (with M21 M22
still in the enhancer), we ran ``make layout twin``, the layout sign-off
(PASS) and the testbenches below on the extracted netlist, beside the same runs on the
previous layout (M5 and M6 side by side with 25 and 28.125 um fingers, M7 M8 and M9 M10
at the two ends of row 2, M20 in five fingers of 10 um). The enhancer's rest current
runs on the schematic. Of the other rows only M14's peak was run (see the design notes
on narrow fingers), and the whole sign-off was not run.

.. list-table::
   :header-rows: 1

   * - Command
     - Previous
     - Matched
   * - ``signoff sim signoff/ataslewbuffer.toml offset --corner tt --samples 30``,
       mean and 3 sigma at 0 C, 0.45 V (mV)
     - 9.92
     - 11.70
   * - the same with ``--seed 2`` and ``--seed 3`` (mV)
     - 12.36, 10.48
     - 12.22, 9.05
   * - ``iq --corner tt``, 0 / 27 / 70 C (uA)
     - 1.972 / 2.122 / 2.504
     - 1.971 / 2.121 / 2.501
   * - ``gain_error --corner fs_hot`` (%)
     - 1.055
     - 1.057
   * - ``slew --corner sf_cold`` (V/ms)
     - 1.061
     - 1.003
   * - ``probe --corner tt --samples 30``, enhancer rest current, schematic (nA)
     - 23.0
     - 22.1

The mismatch draws follow the order of the devices in the netlist, which every layout
change reshuffles, so a single seed moves the offset row by a few mV. Over three seeds
the two layouts read the same (10.9 and 11.0 mV on average). The simulation has no
gradient across the die, which is what the common centroids and the symmetry guard
against, so these runs show only that nothing was lost. The gain error at fs_hot misses
the 1 % row on both layouts and stays in ``signoff/pending``. The slew at sf_cold fell
by 5 %, because M20 now carries 50 times M20D's current, where its 10 um fingers gave
72 times.
