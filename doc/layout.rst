Layout
======

The whole buffer is one cell, ``ataslewbuffer``, drawn by one Magic script,
``layout/ataslewbuffer.tcl``. Every device comes from the kit's generators
(``sky130::<device>_draw``), each in a subcell of its own, and the script places them
in rows and wires them with straight metal. ``make layout`` writes
``build/layout/ataslewbuffer.gds`` and prints the cell size, and ``make layout-png``
draws ``doc/layout.png`` from it.

.. image:: layout.png

Sizes and placement
-------------------

Every size sits in the table at the top of the script: W and L as in ``cells/``, and
the number of fingers or resistor segments as drawn. LVS merges parallel fingers and
series segments and then holds W and L to the schematic within 1 %, so a resize in
``cells/`` is a table edit, and LVS fails until the table follows. The large devices
are drawn with fewer and wider fingers than a unit device would give, to even out the
row heights, and the schematic gives the same finger counts, because the models bin
by finger width. M14 has 20 um fingers and M13 10 um fingers, so the pull-up mirror
matches by width and not finger for finger. A new device needs a line in the table
and a place in a row.

The rows, from the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - 1, n-well islands
     - dummy, M1, M2, M2, M1, dummy (ABBA), then MR with M18 (well on inn) and
       M5 with M6 (well on x2)
   * - 2, deep n-well
     - p-well regions on x1a (M19 M15 M9 M7 and half of M4), x1b (both halves of M3),
       x1a (the other half of M4), x1b (M8 M10 M20D M20) and x3 (M11 M17)
   * - 3, substrate
     - R1 and R2 interleaved, and RF
   * - 4, substrate and n-well
     - Rw, then M14, M13, M14 in wells of their own
   * - 5, substrate and n-well
     - the vss-body clamps and switches with the control NMOS, the vdd island
       (control PMOS, clamps, MS18) and CC

Every PMOS whose well is not vdd has an n-well island of its own net in plain
substrate. Every NMOS whose body is not vss sits in a p-well region of its body net
inside the one deep n-well, whose n-well ring and the n-well strips between the
regions are tied to vdd. Rows are kept 5 um apart, so that no n-well comes within
4.5 um of the deep n-well.

Wiring
------

Each device terminal sends one straight metal2 stub up into a channel above its row,
where every net of the row has one metal3 track. The stubs also strap the fingers of
a device, and a metal1 strap joins its gate contacts. Nets that reach more than one
channel are joined by metal4 spines, which run over the left end of the rows and keep
clear of the MIM capacitors. The capacitors come up on metal4, and the channel tracks
keep 1.34 um from their plates. The ports are labelled
on their metal3 tracks in the top cell.

R1 and R2 alternate segment by segment, R1 jumpered on metal1 and R2 on metal2. Each
0.35 x 20 um segment adds one end resistance of the kit's model (590 ohm), so the
extracted resistors are about 3 % higher than the one-piece resistors of the schematic.

Checks
------

``signoff run signoff/ataslewbuffer_layout.toml`` judges the drawn cell: DRC in the
kit's KLayout deck and in Magic's full rules, LVS against ``cells/``, the
capacitance-only extraction, the cell area against the 30,000 um2 target, and the
supply current of the extracted buffer. signoff wants one row measured by a testbench
in a configuration of this kind, so the row iq_drawn runs ``benches/iq.sp``, which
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
     - 179.87 x 152.49 um, 27,428 um2
   * - supply current of the extracted buffer, tt, 0 / 27 / 70 C
     - 1.97 / 2.12 / 2.46 uA
