Design notes
============

The first transistor cut of ataslewbuffer follows the plan of a tail-less bulk-driven
PMOS pair, a PMOS mirror stage and a class-AB output whose pull-up is a body-steered
mirror helped by a slew-rate enhancer. These notes keep the design failures met while
the cut was sized, each with its cause and its fix. Every figure names its run. Unless
a note says otherwise the netlist is the schematic (cells/*.spice, estimated wire
loads), run with ``signoff sim signoff/ataslewbuffer.toml BENCH --corner CORNER`` or
``signoff run signoff/ataslewbuffer.toml``, and the operating points come from
``python3 budget/budget.py``.

Open-loop gain of 29 dB
-----------------------

The first cut had M14 and M17 at L = 0.5 um and let 30 % of the mirror-stage branch
current into the x3 diode. The loop gain bench read A0 = 29 dB at tt, 4.7 nF, so the
gain error would have been near 3.5 %.

* Cause: the lvt PMOS at L = 0.5 um has an intrinsic gain near 13 at 0.25 V of Vds
  (50 for the NMOS), so ro14 set A3 near 17, and A2 was only 3.5.
* Fix: M13 M14 at L = 1 um, M11 M17 M19 at L = 2 um, and the x3 share cut to 5 %
  (M5:M6 = 20:21). With the final cut, loop_gain reads A0 = 47.4 dB at tt and
  37.9 dB at ff_hot.

Mirror-stage error from DIBL
----------------------------

With M5 M6 at L = 0.5 um the systematic offset was +13 mV at ss_cold and -29 mV at
ff_hot.

* Cause: the diode M5 sits at |Vgs5| while M6 sees vdd - x3; the two differ by up to
  0.25 V at the corners, and the short PMOS turned that into a 40 % current error,
  much more than the few percent left over for the x3 diode.
* Fix: M5 M6 at L = 4 um with their wells on x2. The well tie lowers |Vgs5| most at
  ss_cold, where M9 needed the headroom (136 mV left for M9 at ss_cold, up from 55 mV).

Offset sigma of 6.5 mV
----------------------

The offset row read a sigma of 6.2 to 6.6 mV (30 samples) with M1 M2 at 60/0.5.

* Cause: the bulk-driven pair refers its threshold mismatch to the input multiplied
  by gm/gmb, which is 2.85 here, and the lvt PMOS mismatch coefficient is
  10.9 mV um.
* Fix: M1 M2 and MR at 200/2 (400 um2 each). With the final cut the offset row reads a
  sigma of 2.0 to 2.1 mV and a worst mean plus 3 sigma of 9.5 mV against 18 mV.

Standby droop from a weak x3 clamp
----------------------------------

The function bench read 18 mV of droop over the 2 ms standby interval at tt, where the
10 Mohm electrode leakage alone gives 5 mV.

* Cause: the x3 clamp (1/0.5) could not hold x3 against M6, which stays on in standby,
  so x3 sat at 0.17 V and M17 drained the held line.
* Fix: a 5/0.5 clamp. The droop fell to 4.8 mV at tt, all of it the electrode leakage.

Slew enhancer off at ff_hot
---------------------------

The slew bench read a rising slew of 0.44 V/ms at ff_hot with the enhancer silent.

* Cause: the wake-hold precharge PMOS (1/0.35) leaked more than the bleed device
  could sink at 70 C, so the hold node stayed high and clamped n19 in active mode.
* Fix: a 0.42/1 precharge and a 4/4 bleed.

Enhancer overshoot and runaway
------------------------------

With M20's gate driven to the rail by M18, the enhancer gave 267 uA at ff_hot and only
1.1 uA at ss_cold, and the rising step overshot by 29 mV at tt and 70 mV at ff_hot.

* Cause: a gate at vdd puts M20 in a current that moves by orders of magnitude across
  the corners, and the boost outlived the step.
* Fix: a diode M20D on n19, with M20 its 100:1 copy. Once M19 lets go, the boost is
  100 times M18's 10 nA, a ratio of the bias, and M21 M22 (40 and 320 um, 1:8) limit it
  at ss_cold. After this fix the overshoot was 7.6 mV at tt, and the rising slew
  0.75 V/ms at ss_cold and 2.1 V/ms at ff_hot.

Leaky PMOS clamps at ff_hot
---------------------------

After the above, ff_hot still showed a systematic offset of -14 to -42 mV over the
window and a gain error of 13 %.

* Cause: the nw14 clamp (1/0.35) leaked 64 nA at 70 C with its gate at vdd, and the
  leakage ran through Rw into x3, against a standing x3 current of 15 to 50 nA. M14's
  own junctions were checked and carry almost none of it (setting as, ad, ps and pd of
  M14 to zero moved the current by under 1 %).
* Fix: every PMOS clamp at L = 1 um, the nw14 clamp 3/1 so that it still holds against
  vdd/Rw in standby. The offset at ff_hot fell to -1 to -4.5 mV.

Gain error at ff_hot
--------------------

With the clamps fixed the gain error was still 1.98 % at ff_hot. Three recorded
attempts, each a ``signoff sim ... gain_error --corner ff_hot`` run on a copy of the
cells:

#. M5 M6 at 120/2 (raises |Vgs5| at ff_hot): 1.42 %, but the falling slew at ss_cold
   fell to 0.63 V/ms.
#. M5:M6 at 20:21 alone (doubles A2): 1.70 %. Wells of M5 M6 on x2 at L = 4 um alone:
   1.43 %. Both together: 1.17 %.
#. Both, with M11 M17 M19 at L = 2 um for ro17: 0.995 % at ff_hot, 0.37 % at tt and
   0.16 % at ss_cold. This was kept. The wider pull-up mirror of the next note
   brought the ff_hot figure to 0.65 %, but the ff_hot loop gain of 35.1 to 42.1 dB
   (budget) stays under the 50 dB the budget asks for.

Slow-PMOS crossing
------------------

The first crossing run read a rising slew of 0.384 V/ms at sf, 0.45 V, 0 C, and gain
errors of 2.17 % at fs, 0.45 V, 70 C and 1.51 % at ff, 0.45 V, 70 C.

* Cause: the sf section holds the slowest lvt PMOS, and at its peak M14 gave 2.5 uA and
  M22 1.8 uA. M13 also left M15 only 60 mV at ss_cold.
* Attempts, with ``python3 budget/crossings.py --only CROSSING --bench BENCH`` on a copy
  of the cells:

  ==============================  ===========  ===========  ===========  ==========
  attempt                         sf 0.45 V    fs 0.45 V    ff 0.45 V    fs 0.55 V
                                  0 C rising   70 C gain    70 C gain    70 C gain
                                  slew (V/ms)  error (%)    error (%)    error (%)
  ==============================  ===========  ===========  ===========  ==========
  M13 10/1, M14 120/1 (before)    0.384        2.17         1.51         0.83
  M21 M22 at 60 and 480/0.75      0.320        3.14         not run      not run
  M21 M22 at 40 and 320/1         0.271        3.92         not run      not run
  M21 10/0.5, M20 50/0.5          0.385        2.34         not run      not run
  M13 20/1, M14 240/1             0.475        1.53         not run      not run
  M13 40/1, M14 480/1             0.545        1.03         not run      not run
  M13 30/1, M14 360/1 (chosen)    0.517        0.93         1.19         1.41
  the same, MR M1 M2 at 100/2     not run      2.28         1.62         2.55
  the same, nw14 clamp at 20/1    0.517        2.53         1.53         0.44
  ==============================  ===========  ===========  ===========  ==========

* Fix: M13 M14 at 30/1 and 360/1, which also gives M15 106 mV at ss_cold. The gain
  errors at ff, 0.45 V, 70 C (1.19 %) and fs, 0.55 V, 70 C (1.41 %) stay listed in
  signoff/pending. They move with every leakage path into x3 at 70 C, as the last row
  shows, and none of the attempts met both.

Standby hold at ss_cold
-----------------------

With every PMOS clamp at L = 1 um, the function bench read the held line rising by
51 mV over the 2 ms standby at ss_cold.

* Cause: the g13 clamp (1/1) could not beat M15, which stays on in standby, so g13 fell
  and M14 conducted into the held line.
* Fix: a 20/1 clamp on g13. The line now rises 13.8 mV over 2 ms at ss_cold. The rest
  comes from nw14, whose small clamp cannot hold against vdd/Rw at ss_cold; a 20/1 clamp
  there did not change the rise (13.7 mV) and moved the hot gain errors, so it stays
  at 3/1.

Steady sourcing load
--------------------

The second review found that the loop oscillates when the output sources a steady
current. The loop_gain testbench confirms it (pm_source_*): at 4.7 nF the margin is 68, 64, -58 and -41
degrees at tt with 0.1, 0.3, 1 and 3 uA sourced, and -47 degrees at ss_cold with 1 uA.

* Cause: the enhancer is triggered from x3, so under a steady load the loop settles
  where M19 lets go of n19. There the enhancer's gain is its boost over n kT/q (about
  230 uS for 8 uA), against about 17 uS for M17, and the crossover moves past the x3
  pole.
* A larger trip ratio (M19 at 20 fingers) with a quarter of the boost raised the margin
  at tt with 1 uA to 30 degrees, but it stayed negative at ss_cold and the rising slew
  fell to 0.63 V/ms there, so it was not kept.
* No fix within the first plan. The enhancer now takes its trigger from x1a (see the
  notes on the enhancer below), and with 1 uA sourced M22 stays within 3 nA of its rest
  current at every corner.

With the x1a trigger, the wider M14 and M17, and the first cut's M11 and Cc, the margin
with 1 uA sourced at 4.7 nF was still 39.8 degrees at sf_cold and 42.7 at ss_cold
(``signoff sim signoff/ataslewbuffer.toml loop_gain --corner sf_cold --at cload=4.7n``).

* Cause: with 1 uA sourced M17 is nearly cut off and M14, through its well, carries
  the loop. The output stage's transconductance and the unity-gain frequency rise, and
  the x3 pole (15.6 kHz at sf_cold) sat only twice above the 7.4 kHz crossover at rest.
* Attempts, each a loop_gain run at sf_cold and ss_cold, 4.7 nF, on a copy of the cells
  (margin at rest and with 1 uA sourced, sf_cold):

  ============================  ==========  ==========  ============
  change                        PM (deg)    1 uA (deg)  A0 (dB)
  ============================  ==========  ==========  ============
  none (M11 5/2, Cc 12x12)      65.2        39.8        46.0
  Cc 2x2                        66.4        41.2        46.0
  Cc 24x24                      61.9        36.5        46.0
  Rw halved                     65.3        40.2        46.0
  M11 6/2                       71.2        44.5        44.4
  M11 7/2                       75.3        48.8        43.2
  M11 8/2                       78.1        52.6        42.2
  M11 10/2                      81.7        59.1        40.5
  M11 7/2, Cc 6x6 (kept)        76.0        50.0        43.2
  ============================  ==========  ==========  ============

* Fix: M11 at 7/2 and Cc at 6x6. Cc loads x3 once the line is an AC ground, so it
  lowers the x3 pole rather than splitting it. A wider M11 lowers A2, so A0 falls by
  about 3 dB. The gain error at fs_hot rose from 0.4 to 0.83 % and the offset row's
  worst figure from 11.0 to 12.9 mV, both inside their limits, so M11 was not taken
  wider than 7/2.

Pull-up short at sf_cold
------------------------

With the enhancer taken out of a scratch copy (M22 removed), M14 alone gave 2.86 uA at
20 mV and 3.62 uA at 60 mV of input error at sf_cold, and a rising slew of 0.37 V/ms.

* Cause: I13 hardly moves during the edge (M15's gate on x1b and well on x1a pull in
  opposite directions), so the peak comes from the well of M14 dropping to x3. The peak
  is then set by W14/W13 times I15, and the rest current rises with it.
* Fix: M14 at 560/1, M13 at 30/1 and M15 at 24/4. M14 alone now gives 5.10 uA at 20 mV
  and 6.38 uA at 60 mV, and 0.648 V/ms, at sf_cold. With the enhancer of this branch
  the rising slew is 0.800 V/ms there. M15 keeps 101 mV at ss_cold. During the edge nw14
  falls to within a few mV of vss, which is more forward bias than the 0.3 V of the
  slew budget. At sf_cold the junction carries under 1 nA, but this is still open.

Gain error at the hot corners from the wider M14
------------------------------------------------

With M14 at 560/1 and M17 unchanged (60 fingers of M11), gain_error read 2.64 % at
fs_hot and 1.34 % at ff_hot, and the systematic offset at tt rose from 2 to 5 mV.

* Cause: M11 carries I17/60, and that current must come from the 5 % that M6 leaves
  over M10. A wider M14 raises I17 at rest, so the input error makes up the difference.
  At fs_hot the pair current changes threefold over the window, and the error with it.
* First fix: M17 at 110 fingers of M11 (550/2). This met the gain error, but its gate
  pulled the x3 pole down to 8.5 kHz against a unity-gain frequency of 7.6 kHz at
  ss_cold and 4.7 nF, the phase margin fell to 50 degrees and the wake glitch rose to
  12.7 mV.
* Fix: M17 at L = 1 um, sized for the same rest current. Attempts, each on a scratch
  copy with ``gain_error`` and ``loop_gain`` (4.7 nF):

  ==============  ===========  ===========  ====================  ==============
  M17             fs_hot (%)   ff_hot (%)   ss_cold margin (deg)  x3 pole (kHz)
  ==============  ===========  ===========  ====================  ==============
  300/2           2.64         1.34         72                    17
  550/2           0.68         0.40         50                    8.5
  350/1           1.18         0.39         73.5                  19.6
  400/1           0.79         0.52         69.7                  17.2
  420/1 (kept)    0.65         0.57         68.2                  16.3
  450/1           0.49         0.63         66.0                  15.2
  500/1           0.27         0.73         62.3                  13.6
  ==============  ===========  ===========  ====================  ==============

* The x3 pole is now 2.2 to 2.4 times the unity-gain frequency at 4.7 nF in the cold
  corners, under the four of the plan. A0 at ss_cold is 45.1 dB (48.6 dB with 550/2).

x3 clamp against M6 at ss_cold
------------------------------

With the input 100 mV below the held line in standby, the function testbench read
-9.65 uA of output leakage at ss_cold (scratch copy without M22).

* Cause: M6 stays on in standby, and a lower input raises I1, so M9 and M6 carried
  363 nA. The 5/0.5 clamp gave 188 nA, x3 rose to 0.36 V and M17 drained the line.
* Fix: a 20/0.5 clamp, now acting in standby only. The leakage is 1.0 nA there, and
  the gain error at the hot corners did not move (0.87 % at fs_hot before and after,
  scratch copy).

g13 clamp by construction
-------------------------

The 20/1 g13 clamp had to beat M15, which stays on in standby. An NMOS switch (MS,
60/0.5, gate on act) now opens M15's branch in standby and off, so the g13 clamp only
fights leakage and is 4/1. The switch drops 0.72 mV at the peak of I15 at ss_cold
(20/0.5 dropped 2.1 mV).

Off-mode supply current
-----------------------

The off supply current at tt must be at most 50 nA (project target). The first cut
clamped nw14 to vdd and x3 to vss in off, so it drew vdd/Rw between the two clamps.
No placement of hard clamps can hold nw14 at vdd and x3 at vss in off without that
current, and a switch in Rw's path would sit at x3's level. So the nw14 clamp now acts
in standby only, nw14 follows x3 in off, and what sets the off current is where x3
rests. Four attempts, each read from ``off_supply_na`` and ``off_leak_down_na`` of the
function testbench on a copy of the cells:

===============================================  ==========  ==========  ====================
what holds x3 and nw14 in off                     supply at   supply at   line at fs_hot,
                                                  tt (nA)     fs_hot      input below (nA)
===============================================  ==========  ==========  ====================
nw14 clamp and x3 clamp (first cut)               437         7.8 uA      3260
x3 clamp only                                     194         19 uA       14900
M11 alone (no clamp on either node)               60          16 uA       -42960
diode XMD 40/0.5 on x3 (kept)                     85          16 uA       -1620
===============================================  ==========  ==========  ====================

* With the hard x3 clamp, nw14 sits at vss and M14 (gate at vdd) leaks 169 nA at tt
  with its well forward biased by vdd.
* With M11 alone, the leakage of the input pair and of M6 lifts x3 at fs_hot and M17
  pulls 43 uA from the held line.
* The diode holds x3 at 94 mV at tt, where M14 leaks 65 nA and M17 carries only a
  multiple of the leakage into x3. Its switch XMDS sits at vss with full gate drive.
* The off lines at tt with the diode (input 100 mV below the line) were M14 65.0 nA,
  the vbp clamp 4.9 nA, M1 4.8 nA, M22 4.5 nA, M2 1.7 nA, the g13 clamp 1.3 nA and
  2.6 nA else, 84.8 nA in all.

The design review of this cut (fourth round in the review notes) showed that the 65 nA
of M14 is channel current into the line, not leakage to vss. With its well a diode drop
above vss, M14 conducts with its gate at vdd. It drove the held line up to 449 mV at tt,
and sourced 7.6 uA into it at fs_hot, so the output was not high impedance in off.

* Fix: the nw14 clamp MCW acts in off as well as in standby (gate act), the x3 clamp
  MC acts in both (gate act_b), and the diode XMD with its switch is gone, together
  with the stb and stb_b gates of the control block. Off now draws vdd/Rw through the
  two clamps: 425 nA at tt on the extracted layout (``off_supply_na``). The project's
  50 nA target stays listed in signoff/pending, because a switch in Rw's path would sit
  at x3's level and a larger Rw does not fit the area (20 Mohm of res_high_po is about
  20 mm of 0.35 um strip).

Wake glitch
-----------

``wake_glitch_mv`` counts the overshoot of the 100 mV step that follows a wake on
4.7 nF. With M22 removed in a scratch copy it reads 8.6 mV at tt, 9.6 mV at ss_cold
and 7.7 mV at sf_cold, against the project's 10 mV, so the margin is small. It was
12.7 mV with M17 at 550/2, and it moves with the phase margin. With the enhancer of
this branch it reads 22.5 mV at tt and 19.0 mV at ss_cold.

nw14 clamp in standby
---------------------

In standby the nw14 clamp still holds nw14 against Rw, whose other end the x3 clamp
holds at vss. This costs vdd/Rw (about 0.5 uA) of standby current and rests on the
clamp's strength, which is smallest in the cold corners. The 3/1 clamp holds nw14 at
0.42 V at tt and 0.53 V at ff_hot and fs_hot, but only 27 mV at ss_cold and 8 mV at
sf_cold. There the leakage of M14 is under 2 nA whatever its well does, and the standby
leakage of the output stage alone (scratch copy without M22) is 0.36 nA at sf_cold and
1.4 nA at ss_cold. At fs_hot the clamp is strong, and the 745 nA that remains is M14's
own leakage with its gate and well at vdd. A wider clamp would leak into x3 through Rw
in active mode at the hot corners, as the first cut's 20/1 clamp did.

Slew enhancer on the input stage
--------------------------------

The boost mirror M21 M22 of this section was later replaced by a boost through the
gate of M14 (see the section of that name below). The enhancer now takes its trigger from x1a. M19, a copy of the load diode M7, sinks
k times M18's current at rest, so n19 sits a few mV above vss and M20 is off. A
rising input error pulls x1a down, M19 lets go, and M18's excess lands in the diode
M20D, which M20 copies 50 times into the M21 M22 mirror (1:20). The boost is
therefore bounded by 1000 times I18 wherever the mirror is not saturated. At sf_cold
the mirror saturates, and the boost is what M22 gives with its gate near vss and its
well forward biased. The notes below are the failures met while it was sized, each
from ``signoff sim signoff/ataslewbuffer.toml slew --corner CORNER`` unless they say
otherwise.

Late trip with k near 4
~~~~~~~~~~~~~~~~~~~~~~~

With M19 at 16/4 (two fingers) and M21 M22 at 50/1 and 400/1 with their wells at
vdd, the rising slew was 0.63 V/ms at tt and 0.39 V/ms at sf_cold, and the boost
was gone while the error was still near 70 mV.

* Cause: during a 200 mV step x1a falls only 65 to 85 mV, so the trip at a few
  thermal voltages of x1a sits at about twice that in input error.
* Fix: M19 at 8/4, which gives k = 1.6 to 2.2 over the corners and the input window
  (n19 held at 0.2 V, operating point). Over 30 mismatch samples k has a sigma of
  5 to 7 % at ss_cold and fs_hot, where it is lowest (1.56), so it stays above 1.2
  at 3 sigma. With M19 24 % narrower the enhancer still rests: its rest current
  rises from 20 to 28 nA at tt and from 1.12 to 1.18 uA at fs_hot, with no overshoot.

No boost at sf_cold
~~~~~~~~~~~~~~~~~~~

With the wells of M21 M22 at vdd, M22 (400/1) gave 0.52 uA at sf_cold even with
d21 at vss.

* Cause: an L = 1 um lvt PMOS gives about 1 nA per um at sf_cold with its gate at
  vss and its well at vdd.
* Fix: M21 and M22 share a well, nw22, that M20W (a copy of M20D) pulls down against
  RW22 while the boost is on, and M22 is 800/1. M22 leaks 0.96 uA at fs_hot with its
  gate at vdd (the first cut's 320/0.5 leaked about 2.5 uA).

Well forward bias over 0.3 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With M20W at 80/1 and a 20/1 NMOS clamp from vdd, nw22 fell 0.34 V below vdd at
sf_cold, over the 0.3 V the plan allows there.

* Cause: the clamp needed 0.34 V of Vgs for the excess of M20W's current.
* Fix: RW22 at 2 Mohm, M20W at 40/1 and the clamp MWC at 120/0.5. The largest
  forward bias at sf_cold is now 0.287 V. At ss_cold it is 0.351 V, because the
  slow NMOS clamps less. A clamp of 400/0.5 brings ss_cold to 0.315 V and costs
  0.03 V/ms at sf_cold, so it was not kept; at 0 C the source junctions of M21 M22
  pass a few nA at 0.35 V.

Probe switch starving M18
~~~~~~~~~~~~~~~~~~~~~~~~~

With the series switch MS18 at 20/1, the rising slew at sf_cold was 0.54 V/ms.

* Cause: the switch dropped 11.7 mV at sf_cold, so M18 gave 6.7 nA instead of about
  9 nA, k rose to 2.4 there, and the boost let go at 69 mV of error.
* Fix: MS18 at 40/0.5, which drops 2.3 mV at sf_cold. Its leakage does not matter,
  because M18 is a current source and MCN holds n19 in standby. The boost now lets
  go at 53 mV at sf_cold.

Boost mirror saturating early at sf_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With M20 at 100/1 and M21 at 100/1 (1:8), the rising slew at sf_cold was 0.63 V/ms.

* Cause: at sf_cold M20 holds d21 near vss only while its current exceeds what M21
  can carry, so a wide M21 lets d21 rise, and M22 fall, early in the edge.
* Fix: M21 at 40/1 (1:20) with M20 halved to 50/1, so the bound stays at 1000 times
  I18 and n19 carries less gate. The rising slew at sf_cold is 0.66 V/ms, against
  0.37 V/ms with M20 disabled, and 0.56 to 0.75 V/ms over 30 mismatch samples
  (sigma 0.043 V/ms). M21 at 40/1 with M20 kept at 100/1 gave 0.76 V/ms, but the
  margin with the enhancer part tripped fell to 32 degrees at fs_hot (next note).
  M21 at 80/1 with M20 at 100/1 gave 0.67 V/ms and 43 degrees.

Attempts that were not kept:

* M20D, M20 and M20W at L = 0.5 um, to speed up n19: the narrow M20D broke the 100:1
  ratio, sf_cold fell to 0.52 V/ms and the rest current at ff_hot rose from 297 to
  445 nA.
* I18 at 20 nA with M20 and M20W halved: the boost let go earlier, 0.59 V/ms at
  sf_cold against 0.63.
* M19 at 7/4 in one finger: the wider finger raised k, 0.52 V/ms at sf_cold.

Enhancer near its trip
~~~~~~~~~~~~~~~~~~~~~~

The pole at n19 moves with M20D's current, so close to the trip it sits below four
times the loop's unity-gain frequency. We checked the margin with a copy of the
loop_gain testbench at 4.7 nF and larger sourced loads, which part-trip the
enhancer. With 4 uA sourced at tt, M22 carries 0.15 uA, the n19 pole is at 4.5 kHz
and the unity-gain frequency 3.2 kHz (66 degrees). The lowest margins with the
enhancer part tripped are 61 degrees at tt, 62 at ss_cold, 63 at ff_hot and 66 at
sf_cold. At fs_hot it is 49 degrees with 20 uA sourced, seven times the printed
3 uA, and the margin is already 46 degrees with 10 uA, before the enhancer trips.
With 1 and 3 uA sourced, M22 stays within 3 nA of its rest current at every corner.

Wake hold removed
~~~~~~~~~~~~~~~~~

The hold (MHP, MHN, CH and its clamp) was removed, because x1a is live in standby
and the trigger reads the real input error on wake. We checked it with a copy of the
function testbench: 0.3 ms of standby, the input moved 100 mV above or below the
line, then wake. With the input above, the enhancer fires (4.4 to 9.4 uA) and the
line rises past both its value at the wake edge and its settled value by at most
1.9 mV (ss_cold), as on an ordinary rising step. With the input below, M22 stays at
its leakage. At sf_cold the line drifts up by about 45 mV in 0.3 ms of standby
through M14, so that case was run with the input 200 mV above mid-supply.

The clamps were checked the same way over 4 ms of standby and of off, with the input
100 mV above and then below the held line. At every corner n19 stays under 7.7 mV,
d21 within 2.2 mV of vdd and nw22 within 2.5 mV of vdd.

Over the function testbench's 2 ms of standby the line rises 71 mV at ff_hot, 81 mV
at sf_cold and 241 mV at fs_hot, against 147, 99 and 268 mV with the first cut's
enhancer. What is left comes from M14 and, at the hot corners, from M22's own
leakage with its gate and well at vdd (0.26 uA at ff_hot and 0.96 uA at fs_hot).

Steady sourcing load with the new trigger
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``pm_source_1u_deg`` still reads 35 degrees at tt and 26 and 27 degrees at ss_cold
and sf_cold (4.7 nF).

* Cause: not the enhancer. With 1 uA and 3 uA sourced at sf_cold, n19 stays at 22 and
  43 mV and M22 within 3 nA of its rest current, and the figure moves by at most
  0.5 degrees with M20 and M20W disabled. M17 is cut off (14 nA at sf_cold with 1 uA
  sourced), so the loop runs through M14's well and gate alone.
* Fix: none in the enhancer. It belongs to the output stage.

Gain error at the hot corners of the low supply
-----------------------------------------------

After the steady-load fix above, the crossing run (``make crossings``) read a gain
error of 1.06 % at ff, 0.45 V, 70 C and 1.39 % at fs, 0.45 V, 70 C.

* Cause: the error bends at the top of the window, where M14 keeps only 0.135 V of
  |Vds| and its output conductance sets A3. budget.py gave A0 = 35.8 dB at 70 % input
  at fs, 0.45 V, 70 C, with A2 at 4.8.
* Attempts, each the gain_error testbench at the two crossings and at fs_hot, slew and
  loop_gain at sf_cold, on a copy of the cells (gain errors in %, margins in degrees):

  =======================================  ========  ========  ======  ========  =========
  change                                   ff 0.45   fs 0.45   fs_hot  PM rest   PM 1 uA
  =======================================  ========  ========  ======  ========  =========
  none                                     1.06      1.39      0.86    76.0      50.0
  M14 at 840/1.5                           0.88      1.49      0.56    70.3      37.4
  M3 M4 at 60/4, M7 M8 at 20/4             0.42      0.37      0.64    51.9      28.7
  M3 M4 at 56/4, M7 M8 at 24/4             0.74      0.87      0.75    69.1      43.0
  the same, M11 at 8/2                     0.70      0.58      1.17    72.6      46.6
  the same, M11 at 10/2                    0.62      0.47      2.01    77.5      53.1
  M3 M4 56/4, M7 M8 24/4, M6 220/4, M11    0.86      0.86      0.87    72.4      46.9
  8/2 (kept)
  =======================================  ========  ========  ======  ========  =========

* Fix: a larger share of the branch in the cross-coupled loads raises x and A1, and
  A0 rises to 45 to 46 dB at sf_cold. The higher unity-gain frequency costs margin,
  which a wider M11 wins back. At fs_hot a wider M11 alone pulls x3 down until M17
  can no longer sink M14's rest current across the window, so the mirror M5:M6 goes
  to 20:22 and M11 carries twice its former share. The offset row improved from 12.9
  to 10.2 mV and every crossing meets the gain-error row.

Finger counts of the drawn devices
----------------------------------

The first extracted sign-off read a gain error of 1.07 % at fs_hot and a margin of 43.7
degrees with 1 uA sourced at sf_cold, against 0.88 % and 47.1 degrees on the
schematic.

* Cause: the layout folds several devices into fewer, wider fingers than the
  schematic gave (M5 and M6 eight fingers each instead of 10 and 22, M14 28 instead
  of 56, M17 21 instead of 84, M7 to M10 two instead of four, MWC six instead of 12).
  LVS holds only the total W and L, but the models bin by finger width, so the 20:22
  mirror and the x3 level moved. The extraction also adds 0.3 to 0.45 pF on out, x1a,
  x1b, x2, x3 and nw22, most of it well and junction capacitance.
* Fix: the schematic gives the drawn finger counts, so the schematic and the extracted
  layout differ by the parasitics alone. With the drawn fingers the schematic read
  1.14 % at fs_hot. The mirror and M11 were then tuned on the extracted netlist; each
  attempt below is ``make layout`` on a copy with the sizes changed in the cells and the
  layout's size table, then gain_error at fs_hot and at the two hot crossings of the
  low supply (``signoff sim crossings/ataslewbuffer_crossings.toml``), and loop_gain at
  sf_cold, 4.7 nF:

  ==================================  ======  ========  ========  =========
  M6 (W), M11 (W), other              fs_hot  fs 0.45   ff 0.45   PM 1 uA
                                      (%)     V (%)     V (%)     (deg)
  ==================================  ======  ========  ========  =========
  220, 8                              1.07    0.87      0.93      43.7
  225, 8 (kept)                       0.92    1.01      1.02      43.8
  225, 9                              1.38    0.69      0.97      47.1
  230, 9                              1.23    0.83      1.05      47.2
  230, 10                             1.68    0.52      1.00      50.3
  240, 9                              0.93    1.09      1.20      47.3
  240, 10                             1.37    0.79      1.15      50.4
  250, 12                             1.93    0.47      1.20      56.2
  225, 9, M3 M4 58/4, M7 M8 22/4      1.26    0.55      0.83      43.6
  225, 10, the same                   1.67    0.27      0.79      46.7
  225, 11, M3 M4 60/4, M7 M8 20/4     1.87    0.33      0.61      45.1
  240, 9, M17 315/0.75                1.74    0.56      1.18      54.7
  240, 9, M14 672/1.2                 0.72    1.18      1.15      40.4
  240, 9, both                        1.51    0.65      1.11      45.8
  ==================================  ======  ========  ========  =========

* At fs_hot M17 must sink M14's rest current and M22's leakage, several microamps,
  and the level of x3 that this takes moves with M11's width and M6's surplus. A wider
  M11 raises the x3 pole and the margin under a sourced load, and pulls the fs_hot
  gain error up. The two hot crossings move the other way. No attempt met all four.
* We kept M6 at 225/4 and M11 at 8/2, which meets the gain-error row at the five
  corners. The margin with 1 uA sourced (43.8 degrees at sf_cold, project target 45)
  and the crossings at 1.01 and 1.02 % stay listed in signoff/pending.

Input current of the drawn pair
-------------------------------

The first crossing run on the extracted layout read gain errors of 1.12 to 1.14 % at
tt, ss and sf at 0.55 V and 70 C, against 0.78 % on the schematic at ss, 0.55 V,
70 C, and the gain_error testbench printed 15.4 nA of input current there against
2.4 nA.

* Cause: each M1 half had five fingers, so one end strip was a source on vdd. Its
  outer sidewall faces the n-well on inp and is forward biased by up to 0.385 V at
  30 % input, and the extraction counts that sidewall (a perimeter of 40.6 um per end
  strip against 20.3 um inside). Two such strips drew 6.8 nA each at ss, 0.55 V,
  70 C, and the 100 kohm source turned it into a slope.
* Fix: M1 and M2 at 12 fingers, six a half, with the drains on x1a or x1b at both
  ends of each half. The input current fell to 2.5 nA, and the gain error to 0.69 %
  at ss, 0.55 V, 70 C and 0.72 % at tt, 0.55 V, 70 C (``signoff sim
  crossings/ataslewbuffer_crossings.toml gain_error --corner CORNER``, extracted).
  MR, M14, M22 and M21 already have even finger counts per piece with their drains at
  the ends.

Narrow fingers in the schematic
-------------------------------

When M20 was redrawn with M20D's 1 um finger (50 fingers at L = 1 um), the schematic
first gave it as one device of W = 50 um with nf = 50. An operating point of the kit's
combined models in ngspice (tt, 0 C, 0.2 V of Vgs, 0.25 V of Vds) read 59 times M20D's
current for it, against exactly 50 for fifty separate 1 um devices, which is what the
extraction gives. The enhancer's rest current read 21.6 nA on that schematic.

* Cause: the kit's models take their width effects from the instance's total W and
  not from W/nf. Below about 7 um the finger width matters, so a narrow multi-finger
  device in the schematic is not the drawn one. Wide fingers agree: M5 (200/4, eight
  fingers) reads exactly 8 times one 25 um finger, and M6 (225/4, nine) 9 times.
* Fix, first: M20 as fifty one-finger instances of 1/1 in the schematic. ``probe
  --corner tt --samples 30`` then read an enhancer rest current of 22.1 nA (23.0 nA with
  the former M20 of five 10 um fingers) and ``slew_probe --corner sf_cold`` 7.46 uA for
  M14, both on the schematic.
* Fix, kept: when the boost moved to M14's gate, M20 went back to one device of W = 50
  um with nf = 50, because the device probes of the schematic copy (slew_probe, probe
  and the budget deck) read M20 as one device. The schematic copy's boost therefore
  reads about 16 % strong, as the comment beside M20 says. Every row of the
  specification runs on the extraction, which has the fifty drawn fingers.
* M19 (8/4 in two fingers of 4 um) has the same fault: one device of W = 8 um with
  nf = 2 reads 2.47 times a single 4 um finger, where the drawn pair gives 2. It is
  left as it is, for the same reason.

Falling edge of the Verilog-A model
-----------------------------------

The first model run read a falling slew 39 % faster than the transistors' at tt
(2.88 against 2.07 V/ms), while the rising slew agreed within 2 %
(``signoff sim signoff/ataslewbuffer.toml model --corner tt``, extracted).

* Cause: the model took its pull-down from the DC sweep with the output held, where
  M17 sinks 76 uA at 200 mV of error. On a falling edge the gate of M17 has to be
  charged first, so the transistors' pull-down lags the error and the DC curve
  overstates it.
* Fix: x3 became a node of the model with its own charging and capacitance, and the
  pull-down follows it; the next note gives the attempts that followed.

Verilog-A model beyond its fitted case
--------------------------------------

The model testbench compares the model with the extracted transistors on cases that
its fits do not use: the 200 mV step at mid-supply into 4.7, 10 and 22 nF, both
edges, the overshoot at 4.7 nF, and the THD of the stretch row's stimulus. The project
rows hold the falling-slew error at 10 nF and every slew error at 4.7 and 22 nF within
20 %, and the model's THD within 25 % of the transistors' (0.1 % absolute where theirs
is under 0.4 %). Each attempt below was run with ``signoff sim
signoff/ataslewbuffer.toml model --corner CORNER`` at the five corners (extracted)
unless it says otherwise.

* Attempt 1: x3 as a node with M17 following it, M14's well as a pole behind x3, an
  input stage that follows large errors faster (sinh), each side's transconductance
  fitted on its own without clipping, and a bias memory: after the output level falls,
  the stage currents stay raised by exp((fall/vcm)^2), settling with tfall, both fitted
  to a 50 us ramp of the held output. Falling-slew error at 10 nF 18.3 % (tt) and
  17.9 % (fs_hot); the 4.7 nF falling edge 24.3 % fast at tt and 23.7 % at fs_hot
  (missed); THD agreement 1.07 at ss_cold (model 1.89 %, transistors 1.49 %, missed),
  0.66 at tt.
* Cause of the fast falling edges: the falling slew follows the bias memory. With the
  memory removed the model's falls were 26 to 29 % slow at tt (model-only reruns of
  the step deck beside attempt 1's transistor records). Fast falls of the held output
  by 20, 30 and 40 % of vdd with the error held show the growth at tt as ln(I/I0) =
  0.12, 0.44 and 1.02: a power of 3.8 in the fall, not 2, so the square law fitted at
  200 mV overstated the growth over the middle of the edge. At fs_hot the square law
  gave vcm = 189 mV where the steps give 300 mV with a power of 3.4.
* Attempt 2: the input stage's large-signal rate scaled by the same growth, since the
  raised stage currents charge its nodes faster. Model-only reruns of the step deck
  beside attempt 1's transistor records: the 4.7 nF falling edge 12.6 % fast at tt,
  20.8 % at fs_hot (missed).
* Cause of the THD excess: with a rising error the model's x3 fell to vss at 4.7 mV
  (tt), where the transistors' x3 stays at 76 mV at 5 mV and 33 mV at 10 mV, because
  M10 leaves saturation as x3 nears vss. The model's pull-up stepped from 2.6 to 8.0 uA
  between 4 and 6 mV of error; the transistors' rises from 3.2 to 5.5 uA.
* Attempt 3: the bias memory fitted to the fast falls (vcm, a power pcm and tfall, one
  fit over the three falls), trise from the rising ramp with the same law; M10's pull
  on x3 fading over vx as x3 nears vss, fitted to x3 on the rising side of the sweep,
  and the pull-up refitted on that x3; and the pull-up's rest current raised by the
  growth to a power qpu, chosen by running the model (benches/model/memory.sp) against
  the transistors' sourced current after falls of 30 and 40 % of vdd. Figures of the
  attempt are in the datasheet's model section: every model row met at the five
  corners, the largest slew error 9.7 % (fs_hot, rising, 4.7 nF) and the largest THD
  agreement 0.54 (ff_hot).
* How attempt 3 was found: the pull-up's share of the memory was added after model-only
  trials of qpu on the THD stimulus at tt, where qpu from 0.7 to 2.0 moved the model's
  THD from 1.44 to 0.80 % against the transistors' 1.01 %. So the THD case informed the
  form of that term; its value at each corner is fitted on the level deck alone, which
  the comparison does not use.
* The side fits span the whole sweep, to vdd/2 of error, and not only the 30 mV beyond
  rest that the loop uses at 500 Hz, because a 200 mV step drives the error to about
  180 mV. Each point weighs by its error over its current plus a floor, so the points
  near rest still set each side's slope there.
* Measurement fault: the transistors' sourced current after the falls was first averaged
  as the mean of the samples of a run whose steps are uneven, while memory.sp's meas avg
  takes a time average of the model's. Fix: a time average in benches/model.py. Read
  again on the records of the sign-off run, it moves qpu by at most 0.13 (ss_cold 3.81
  to 3.68, fs_hot 1.62 to 1.53).
* At sf_cold the transistors' sourced current stays 21 to 44 % raised 15 to 100 us
  after a fall while their sunk current has settled within 10 us: the pull-up has a
  memory of its own that the stage currents' growth cannot give. The model takes qpu = 1
  there and prints the misfit (fit_memory_pullup); the THD row and the slew rows are
  the figures that judge the result.
* The crossing run (``signoff run crossings/ataslewbuffer_crossings.toml --only spec``,
  extracted) reads the model's rising-slew error at most 7.3 % at every crossing (ff,
  0.55 V, 0 C; 22.3 % at sf, 0.55 V, 70 C before) and its other slew errors at most
  16.6 %. Its THD agreement misses at four crossings at 70 C, at most 3.00 at sf, 0.45 V,
  70 C, where the model gives 1.33 % against the transistors' 0.76 %; after the three
  attempts above it stays listed in signoff/pending with that figure.

Boost through M14's gate
------------------------

The enhancer no longer has an output device of its own. M20 now pulls g13, the gate
node of the pull-up mirror M13 M14, down, so M14 carries the boost. M21, M22 and their
well steering (M20W, MWC, RW22 and the nw22 island) are gone, together with the d21
clamp MCP. g13 became a port of output_stage and reaches the enhancer through the top
cell. In standby and off MCN still holds n19 at vss, so M20 only leaks against the g13
clamp MCG.

M22 was 800 um of output PMOS that leaked about 1 uA at fs_hot with its gate at vdd.
M17 had to sink that current at rest, it was an output conductance that moved with the
output level, and in standby it drained into the released line. M14 was there anyway.

The unit of the ratio must have its partner's finger width, so M20 is drawn in 1 um
fingers like M20D and the ratio is a finger count. At a pitch of 1.29 um the x1b
p-well region of row 2 holds 24 fingers without widening the cell, against the five
fingers of 10 um before. Attempts, each a copy of the cells on the schematic, with
``signoff sim signoff/ataslewbuffer.toml slew --corner CORNER --schematic`` and the
function testbench at ss_cold (rising slew in V/ms, wake glitch in mV):

===================================  ========  ========  ======  ===============
M20                                  sf_cold   ss_cold   tt      glitch ss_cold
===================================  ========  ========  ======  ===============
M21 M22 mirror (before)              1.046     1.577     1.645   6.72
50 fingers, body x1b                 1.233     2.544     3.103   7.00
50 fingers, M20D and M20 body vss    1.195     2.307     2.932   7.51
26 fingers, body x1b                 1.085     1.952     2.109   7.16
24 fingers, body x1b (kept)          1.068     1.890     2.025   7.16
20 fingers, body x1b                 1.031     1.761     1.854   7.30
===================================  ========  ========  ======  ===============

50 fingers of 1 um need about 65 um of row, which only the substrate rows have, and
there the body would be vss. The 24-finger ratio already beats the mirror at the cold
corners and keeps the wake glitch lowest, so we kept it. At sf_cold g13 sits near vss
at rest, and M20 peaks at only 76 nA there (``slew_probe``), yet M14's peak rose from
7.45 to 13.2 uA. At ss_cold it rose from 9.5 to 25.0 uA.

The two designs on the extracted layout (``make layout``, then ``signoff sim
signoff/ataslewbuffer.toml BENCH --corner CORNER``, with ``--at cload=4.7n`` or
``--at cload=22n`` for loop_gain), and on the schematic where marked:

==========================================================  =============  ===============
figure                                                      M21 M22        through M14's
                                                            mirror         gate
==========================================================  =============  ===============
slew_rise_vpms, sf_cold                                     1.061          1.107
slew_rise_vpms, ss_cold                                     1.604          1.878
slew_min_vpms, ss_cold (the falling edge after the change)  1.604          1.613
slew_rise_vpms, tt / ff_hot / fs_hot                        1.70 / 2.22 /  2.15 / 2.15 /
                                                            5.85           5.15
iq_ua, fs_hot, 70 C                                         9.32           8.52
iq_ua, tt, 0 / 27 / 70 C                                    1.97 / 2.12 /  1.97 / 2.12 /
                                                            2.50           2.46
standby_leak_up_na, fs_hot                                  1755           761
standby_leak_up_na, ff_hot                                  471            205
pm_source_1u_deg, sf_cold, 4.7 / 22 nF                      43.7 / 72.4    43.7 / 72.4
pm_source_1u_deg, ss_cold, 4.7 nF                           47.3           47.2
phase_margin_deg at 4.7 nF, tt / ss_cold / ff_hot /         71.4 / 73.2 /  71.3 / 73.2 /
sf_cold / fs_hot                                            74.6 / 70.5 /  73.8 / 70.6 /
                                                            76.8           75.4
wake_glitch_mv, tt / ss_cold / sf_cold                      8.34 / 9.09 /  8.29 / 9.15 /
                                                            7.11           7.38
gain_error_pct, fs_hot / ff_hot / tt                        1.055 / 0.374  0.253 / 0.469
                                                            / 0.631        / 0.629
psrr_db, ff_hot                                             35.6           34.4
enhancer_rest_na, tt, mean and 3 sigma, schematic           23.0           12.7
enhancer_rest_na, fs_hot, nominal, schematic                1037           33.6
enhancer_load_ratio, worst corner (ss_cold), schematic      1.189          1.189
area (um2)                                                  29,817         27,428
==========================================================  =============  ===============

In the new design ``enhancer_rest_na`` is M18's branch and M20's leakage, and
``enhancer_load_ratio`` is M20's current with 1 uA sourced over its rest current.
``i14_peak_ua`` (``slew_probe``, the pullup_m14 row) now includes the boost.

* The margin with 1 uA sourced did not move: with the rated load M20 stays within
  19 % of its rest leakage, so the loop still runs through M14's well and gate alone.
  The project target of 45 degrees stays missed at sf_cold and 4.7 nF.
* The gain error at fs_hot fell from 1.055 to 0.253 %, because M17 no longer sinks a
  leakage that changes with the output level. A0 at fs_hot rose from 39.6 to 41.1 dB.
* The rising slew at fs_hot fell from 5.85 to 5.15 V/ms, and slew_min_vpms there from
  5.49 to 5.15, because the boost is now 24 times M20D's current through M14's ratio
  of about 19, against 1000 times before. The slew row is set at sf_cold.
* The wake glitch at ss_cold rose by 0.06 mV to 9.15 mV against the project's 10 mV.
* The Verilog-A model follows: ``signoff sim signoff/ataslewbuffer.toml model --corner
  CORNER`` (extracted) reads a rising-slew error of at most 7.2 % (ff_hot) and a model
  THD of at most 0.41 % (ss_cold).
* ``python3 budget/budget.py`` now splits I14 by M20's share of I13 to give M14's part
  without the boost. At sf_cold g13 reaches vss during the edge, M13 no longer sets
  I14, and the split reads low (4.95 uA at 60 mV of error, 0.455 V/ms). M13, M14 and
  M15 did not change, so M14's own pull-up is what the earlier budget run gave.

Standby output leakage at the hot corners
-----------------------------------------

A review found 0.5 uA at ff_hot and 1.9 uA at fs_hot of output current in standby
(schematic). The function testbench read 471 and 1755 nA on the extracted layout. With
the boost through M14's gate they are 205 and 761 nA (``standby_leak_up_na``,
``signoff sim signoff/ataslewbuffer.toml function --corner CORNER``, extracted). The
held 4.7 nF line now rises 72 mV over the 2 ms of standby at ff_hot and 248 mV at
fs_hot (``standby_droop_mv``), against 170 and 270 mV before.

* What is left is M14's own leakage with its gate and well at vdd. The g13 and nw14
  clamps already hold both at vdd at the hot corners, and no node above vdd is
  available to bias the well further.
* A narrower or longer M14 would cut it, but M14 is sized for its pull-up at sf_cold
  and belongs to the output stage, so it was not changed here.
* The off supply current at tt is 423 nA (extracted), against 425 nA before. It is
  vdd/Rw through the nw14 and x3 clamps and stays listed in signoff/pending.

Bias pin with an NMOS sink
--------------------------

The testbench ``bias_nmos`` draws the 200 nA from a kit NMOS mirror instead of the
ideal source: an ideal 200 nA into a nfet_01v8_lvt diode, mirrored 1:1 into ibias,
both 4/4. It prints the quiescent current without the mirror's reference branch, the
pin voltage and the sink's current at rest, and the slew figures of the 200 mV step
into 10 nF. Figures of ``signoff sim signoff/ataslewbuffer.toml bias_nmos --corner
CORNER`` (extracted, boost through M14's gate):

========  =======  =========  ========  ===============  ===============
corner    pin      sink (nA)  iq (uA)   rising slew      rising slew,
          (mV)                          (V/ms)           ideal source
========  =======  =========  ========  ===============  ===============
tt        296      195        2.04      2.06             2.15
ss_cold   96       182        1.57      1.72             1.88
sf_cold   47       159        1.38      0.94             1.11
========  =======  =========  ========  ===============  ===============

At sf_cold the pin sits 47 mV above vss, where the sink is out of saturation and
gives 80 % of its current. The buffer still slews at 0.94 V/ms there, against the
0.5 V/ms limit.

Gain error at every input and THD on the transistors
----------------------------------------------------

With the gain error read over sliding 10 %-of-vdd windows, the drawn buffer (still with
the M21 M22 enhancer) read 1.055 % at fs_hot (worst window 50 to 60 % of vdd) and
1.234 % at ff, 0.45 V, 70 C. The thd testbench (200 mVpp at 500 Hz into 10 nF) read
1.67 % at tt (H2 1.58 %), 2.49 % at ss_cold and 2.17 % at sf_cold against the project's
1 %. Both are extracted figures of ``signoff sim signoff/ataslewbuffer.toml gain_error
--corner fs_hot``, the same with ``--corner ff_hot --at vdd=0.45``, and ``thd --corner
CORNER``.

* Cause of the gain error: budget.py splits the slope error of each window into 1/A0,
  the slope of the level-dependent offset and the input current (gain error split). At
  fs_hot the schematic read -0.9 to -1.9 % from an open-loop A0 of 41 to 33 dB and
  +1.4 to +2.7 % from the offset. A2 was only about 2.4 there, because M17 sank M14's
  rest current and M22's leakage, 7.6 uA at mid-supply, so the x3 diode took a large
  share of the mirror branch. Removing M22 (boost through M14's gate, above) alone
  brought fs_hot to 0.28 %, while ff, 0.45 V, 70 C rose to 1.29 %.
* Cause of the THD: a DC sweep with the line held (tt, schematic) needs 4.4 mV of input
  error per uA sunk and 4.0 mV per uA sourced near rest, so the two sides are balanced
  there within 10 %. M17 copies the x3 diode M11, so the pull-down is linear in the x3
  current, while the pull-up grows without bound as that current falls: 3 uA sourced
  takes 7.7 mV and 3 uA sunk 13.3 mV. With the topology fixed, H2 falls only with a
  higher rest current of the output stage and a higher loop gain at 500 Hz, and both
  cost margin with 1 uA sourced or supply current.

Attempts, each on a scratch copy of the cells with the M21 M22 enhancer, with the thd,
loop_gain (sf_cold, 4.7 nF), iq (tt, 70 C) and gain_error testbenches on the schematic.
The schematic reads the margin with 1 uA sourced about 5 degrees above the extracted
layout, so 48.4 degrees here is the 43.7 of the drawn buffer.

==========================================  =================  ========  ======  ====================
change                                      THD tt, ss_cold,   PM 1 uA   iq      gain error fs_hot,
                                            sf_cold (%)        (deg)     (uA)    fs 0.45 V, ff 0.45 V
==========================================  =================  ========  ======  ====================
none                                        1.68  2.50  2.20   48.4      2.48    1.10  1.53  1.29
M14 700/1                                   1.42  2.27  2.06   56.9      2.76    1.91  1.09  1.25
M15 32/4                                    1.35  2.21  2.05   57.6      2.83    1.01  1.66  1.35
M17 630/1.5                                 0.93  1.36  1.24   35.3      2.54    0.31  2.18  1.28
M11 6/2                                     1.22  1.82  1.56   40.6      2.49    0.26  2.17  1.33
M3 M4 58/4, M7 M8 22/4, M13 26/1            1.36  2.10  1.89   50.6      2.63    0.96  1.36  1.16
M15 8/4, M13 8.5/1, M3 M4 60/4, M7 M8 20/4  1.17  1.78  1.62   55.4      2.59    0.81  1.18  1.01
the same, M6 210/4, M11 7/2                 1.07  1.63  1.47   51.8      2.58    0.83  1.06  0.83
the same, M13 20/2                          0.95  1.45  1.37   56.0      2.57    0.89  1.07  0.83
M15 6/4, M13 14/2, M6 205/4, M11 6.5/2      0.92  1.41  1.29   56.2      2.53    0.80  1.07  0.77
==========================================  =================  ========  ======  ====================

* A higher rest current (first two rows) lowers the THD and raises the margin, and runs
  into the supply current, which must stay under 2.7 uA at tt and 70 C. A higher loop
  gain (M17 longer, M11 narrower) lowers the THD and takes the margin under its target.
  A larger share of the branch in the cross-coupled loads raises x, A1 and the loop
  gain together.
* M15 at 8/4 and M13 at 8.5/1 keep the current density of both, so g13 keeps its level
  and M14 its rest current, while I15 falls from 62 to 20 nA at tt. The 40 nA saved and
  the margin with 1 uA sourced that it gave were spent on the loads (x rises from 0.39
  to 0.46 at tt and to 0.54 at fs_hot, 30 % input) and on M11.
* M13 at 8.5/1 doubles the spread of the supply current over 30 mismatch samples (sigma
  0.09 uA against 0.04 uA at tt, offset testbench), because M14's rest current follows
  M13's threshold.
* The last two rows (M13 at 2 um) were run on the M21 M22 enhancer only and were not
  carried over to the boost through M14's gate, where a smaller M13 raises the boost
  ratio (below).
* THD still misses the project's 1 % at ss_cold and sf_cold after these attempts, so
  the row thd_transistors stays in signoff/pending with its figures. The project's
  0.7 % target for the gain error is met at the five corners and missed at the
  crossings named in doc/crossings.rst.

Wake glitch of the boost with the smaller M13
---------------------------------------------

The output stage above (M13 8.5/1, M15 8/4, M3 M4 60/4, M7 M8 20/4, M11 7/2, M6 kept at
225/4 in nine fingers for the interdigitated layout) was joined with the boost through
M14's gate, M20 at fifty 1 um fingers and M20D at one. The wake glitch on 4.7 nF read
18.2 mV at ss_cold, and 17.7 mV at tt with M20D at two fingers (``signoff sim signoff/ataslewbuffer.toml function
--corner CORNER``, extracted), against the project's 10 mV.

* Cause: the boost reaches out as M20's current times M14/M13, and M13 at 8.5 um made
  that ratio 66 against 19 before. The line then overshoots the 118 mV step that
  follows a wake with the input above the drooped line.
* Fix: M20D at ten fingers of 1 um, so M20 is five times M20D by finger count. Attempts,
  extracted (wake glitch at tt and ss_cold, rising slew at sf_cold):

  ========================  ==============  =============
  M20D                      glitch (mV)     rise (V/ms)
  ========================  ==============  =============
  1 finger                  not run, 18.2   1.54
  2 fingers                 17.7, 14.6      1.46
  6 fingers                 9.8, 9.9        1.28
  10 fingers (kept)         8.7, 9.1        1.18
  ========================  ==============  =============

* M13 back at 30/1 with M15 at 24/4 and M20D at one finger gave 11.2 and 11.6 mV and
  took the margin with 1 uA sourced to 33 degrees at sf_cold, 4.7 nF, so it was not
  kept.
* At fs, 0.55 V, 0 C the glitch reads 16.0 mV with ten fingers and 19.1 mV with six
  (``--corner fs_hot --at temp=0``), so that crossing stays listed.

The margins that the THD work was to keep did not all keep. Against the drawn buffer
before this work, the phase margin at 4.7 nF fell from 70.5 to 63.5 degrees (sf_cold)
and iq at tt, 70 C rose from 2.50 to 2.65 uA, so its margin to 3 uA fell from 17 to
12 %. The slew row rose from 1.06 to 1.18 V/ms. Both rows are still met.

The joined design read, extracted, in ``signoff run signoff/ataslewbuffer.toml``: gain
error 0.45 % worst (tt), THD 0.95 to 1.53 % (ss_cold), margin with 1 uA sourced 45.3
degrees (sf_cold, 4.7 nF), slew 1.18 V/ms (sf_cold), iq 2.65 uA at tt, 70 C, and
2.87 uA with the input at 30 % there.

Gain error at fs, 0.45 V, 70 C
------------------------------

The crossing run on the joined design (``make crossings``, extracted) read a gain error
of 1.92 % at fs, 0.45 V, 70 C, worst window 60 to 70 % of vdd, against the 1 % limit.
Every other crossing read at most 0.99 % (ff, 0.45 V, 70 C).

* Cause: M22's leakage had given an offset slope there that covered the low open-loop
  gain at the top of the window (A0 37 dB at 70 % of vdd against 43 dB at 30 %,
  loop_gain testbench at that crossing). Without M22 the low A0 shows in full.
* Attempts on M11, the x3 diode, each ``signoff sim signoff/ataslewbuffer.toml
  gain_error --corner fs_hot`` with and without ``--at vdd=0.45`` and ``thd --corner
  tt``, extracted:

  ==========  ====================  ==============  ==========
  M11         fs, 0.45 V, 70 C (%)  fs_hot (%)      THD tt (%)
  ==========  ====================  ==============  ==========
  6/2         2.10                  not run         not run
  7/2 (kept)  1.92                  0.42            0.99
  8/2         1.73                  not run         not run
  10/2        1.38                  not run         1.43
  12/2        1.09                  1.20            1.66
  14/2        0.79                  1.76            1.93
  16/2        0.48                  2.33            2.18
  ==========  ====================  ==============  ==========

* A wider M11 lowers A2 and moves the error from the low supply to fs_hot, and raises
  the THD. No width meets the limit at both, and fs_hot is a sign-off corner, so M11
  stays at 7/2 and the crossing is listed in signoff/pending. A fix needs more gain at
  the top of the window at the low supply, not a ratio, for example the longer output
  devices or the bias diode that stays out of triode at the hot corners named below.
* Not tried, from the output-stage attempts: M11 in a p-well of its own with its body
  at vss, so that the pull-down grows like the pull-up and H2 cancels, and a defined
  x3 impedance that does not follow M11's current.

Open findings
-------------

budget.py prints these; none fails a row at the five corners.

* MR ran at 8 to 65 mV of |Vgs| at ff_hot and fs_hot, so the pair carried up to 5.8
  times its ratio at 30 % input there. The drain servo and the leakage floor below
  (level-dependent bias) replaced the plain diode. The pin still leaves 9 to 70 mV for
  the bias source at sf_cold.
* M13 runs at 17 to 56 mV of |Vgs| at the hot corners, so M14 carries more than its
  ratio there, and at sf_cold g13 sits near vss at rest (fourth review round).
* The lvt PMOS leaks with its gate at vdd at 70 C about as much as it drives at sf,
  0 C, so M14 cannot hold a line in standby or off at ff_hot and fs_hot.

Level-dependent bias
--------------------

budget.py on the landed schematic read the pair current per side at 1152 nA with the
input at 30 % of vdd and 397 nA at 70 % at fs_hot, and 752 and 345 nA at fs, 0.45 V,
70 C. Every stage current followed the input level, and the gain error at that
crossing reached 1.92 % (extracted).

* Cause: MR was a plain diode. Where its |Vgs| at 200 nA falls to a few thermal
  voltages (fs and ff at 70 C) it ran in triode, and because its well rides on inn, the
  triode factor followed the input. At fs_hot a pair device with its well at 30 % input
  carries about 1 uA at zero |Vgs|, so no diode at 200 nA can set it.
* Fix: a drain servo and a leakage floor in bias_mirror. MG, an NMOS with its gate on
  `on`, joins MR's gate to the pin. It is a closed switch where MR's |Vgs| is large, and
  where PMOS are fast and hot it must pass MF's leakage with little drive, so the pin
  sits 0.2 to 0.3 V under vg and MR stays saturated. ML's leakage, copied four times by
  MLD and MLS, is drawn from the pin, so MR carries 200 nA plus the floor and its |Vgs|
  stays positive.
* Sizing, ``build/scratch`` operating points of the whole buffer at 30 and 70 % input
  (schematic), per pair device:

  ==================  =====================  ==============  ==============
  ML, MG              fs_hot (nA)            fs, 0.45 V,     ff_hot (nA)
                                             70 C (nA)
  ==================  =====================  ==============  ==============
  40/0.5, 0.42/8      1066 and 578           640 and 224     507 and 483
  40/0.5, 8/0.5       1137 and 1050          752 and 688     542 and 522
  80/0.5, 8/0.5       1831 and 1771          995 and 942     831 and 813
  60/0.5, 8/0.5 kept  1490 and 1423          889 and 833     688 and 670
  ==================  =====================  ==============  ==============

  A weak MG let the pin fall to a few mV, where MLS runs in triode and the floor
  follows the input again. 60/0.5 keeps the spread at fs, 0.45 V, 70 C under 10 % at a
  supply current of 16 uA at fs_hot; 80/0.5 halves the spread for 5 uA more there.
* Under mismatch the floor holds: the offset testbench prints MR's |Vgs| at
  mid-supply, and 30 seeds at ff_hot and fs_hot, each at 0.45 and 0.55 V, read at least
  43 mV at 3 sigma, at fs, 0.45 V, 70 C (``signoff sim signoff/ataslewbuffer.toml
  offset --corner fs_hot,ff_hot --samples 30``, extracted). The seventh review round ran
  eight seeds of its own there and read a pair-current spread of 5.3 to 6.6 % over the
  window.
* The floor costs supply current at tt, 70 C, where MR carries 267 nA: iq read 2.88 uA
  there (extracted, ``signoff run signoff/ataslewbuffer.toml``), against 2.65 uA before.

Share of the repair at fs, 0.45 V, 70 C
---------------------------------------

Each part of the change was put alone on the landed cells and run with ``signoff sim
signoff/ataslewbuffer.toml gain_error --corner fs_hot --at vdd=0.45 --schematic``:

========================================================  ==================
cells                                                     gain error (%)
========================================================  ==================
as landed                                                 2.09
new bias_mirror alone                                     0.82
M5 M6, M11, M13 and M14 alone                             0.70
both, as kept                                             0.53
========================================================  ==================

Each part alone takes most of the error away, because each removes one way in which the
level-dependent stage currents reached the output: the bias removes the currents' level
dependence, and the matched mirrors remove most of what a moving current did to the
rest-current ratios. Together they leave 1/A0 as the main term (budget.py's split).

Ringing of the bias servo
-------------------------

The design review of the bias change (seventh round in the review notes) stepped the
bias current by 20 % with 20 pF on the pin and found vg ringing at about 8.5 kHz with
73 % overshoot at tt, 70 C. Our own testbench, bias_step, read 75 % there and 52 to
65 % at fs_hot and ff_hot (schematic).

* Cause: the pin and vg are both high-impedance nodes inside the servo loop.
* Fix: CB1 and CB2, two 22 x 30 um MIM plates from vg to the pin, about 2.6 pF, which
  the layout takes in the M14 row without widening the cell. One 30 x 30 um plate left
  23 % at fs_hot and ff_hot; two 30 x 30 um plates 14 %, but would have taken the cell
  over its 30,000 um2. With the kept plates bias_step reads 8 % at tt, 70 C and 17.5 %
  at fs_hot (schematic), and a project row holds it under 25 % at every corner.

Class-AB mirror lengths and the margin with 1 uA sourced
--------------------------------------------------------

With the flat bias, M11 was moved to M17's length (7/1) and M5 M6 to W/L 25, so that
the x3 surplus follows the 8:9 ratio and M5 keeps 3 thermal voltages at fs_hot. M13
and M14 share one length. Each attempt below is a copy of the cells, run with
``signoff sim signoff/ataslewbuffer.toml loop_gain --corner sf_cold --at cload=4.7n``
(pm_source_1u), ``loop_gain --corner tt --at cload=10n`` (A0) and ``slew --corner
sf_cold``, schematic unless it says extracted:

===================================  ===========  ===============  ========  ========
M13, M14 (M3 M4, M7 M8)              pm 1 uA      A0 tt, mid and   slew      THD tt
                                     sf_cold      window (dB)      sf_cold   (%)
===================================  ===========  ===============  ========  ========
14/2, 800/2                          49.4; 45.1   51.1, 48.3       0.79      1.38
                                     extracted
12/1.5, 700/1.5                      50.5         49.6, 47.0       0.93      not run
8.5/1, 560/1 (as landed)             53.8         47.1, 44.2       1.18      not run
24/2, 800/2                          46.5         53.8, 51.3       0.69      1.30
28/2, 800/2 with M15 16/4            40.6         51.0, 48.3       0.74      1.36
42/2, 800/2 with M15 24/4            35.7         51.6, 48.7       0.71      1.36
12/1.5, 700/1.5 (62/4, 18/4)         47.0         51.3, 48.7       0.95      not run
14/1.5, 800/1.5 (61/4, 19/4)         50.5; 44.2   50.5, 47.9       not run   1.38
                                     extracted                               extracted
14/1.5, 800/1.5 (kept)               52.0; 46.1   49.7, 47.1       1.02      1.01
                                     extracted                               extracted
14/1.5 scaled, 900/1.5               47.3         not run          not run   not run
                                     extracted
===================================  ===========  ===============  ========  ========

* At sf_cold M14's gate sits within 30 to 45 mV of vss at rest, so the pull-up with a
  sourced load is steered through nw14, and a larger M14 gate area (L of 2 um) or a
  lower rest current (a wider M13) cost margin. A larger M15 branch cost margin too.
* The margin with 1 uA sourced loses about 6 degrees to the extraction, so the kept
  design holds it with 1 degree to spare. A0 at mid-supply stays about 0.3 dB short of
  the 50 dB that the budget asks for; x raised by 61/4 with 19/4 reached it but took
  the extracted margin to 44.2 degrees and the wake glitch at ss_cold to 10.45 mV.
* 900/1.5 read the wake glitch at ss_cold at 10.2 mV (``function --corner ss_cold``,
  extracted) against 9.7 mV for 800/1.5, so M14 stays at 800/1.5.
* M15 keeps 44 mV of |Vds| at sf_cold (the budget's 50 mV is not met): M13's |Vgs|
  spans 75 mV at fs_hot to 406 mV at sf_cold, and a wider M13 lowers the margin above.

THD after the bias and mirror change
------------------------------------

The THD attempts of this change are the rows of the table above that give a THD. A
lower rest current with a wider M13 balanced the input error best (+6.2 and -7.6 mV at
tt against +4.1 and -8.7 mV) and gave the lowest figure, 1.30 % at tt, but lost the
margin with 1 uA sourced. The flat bias and the higher A0 did not bring H2 down: it
comes from the pull-down, a copy of the x3 diode, against the exponential pull-up, as
the attempts before this change found.
