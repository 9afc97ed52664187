AND/NAND network study
======================

``lisca_andnand_x1`` uses two six-device trees. The upper tree connects PC
to the true rail and the lower tree connects the false rail to GND. Each
tree has A and A_N at the root, and every inner node (UA, UAN, LA, LAN) has
an off device, with its gate on GND, to the other supply. The A_N branch of
each tree is gated by A_N to one rail and by A to the other, where the plain
tree gates it by B and B_N to the same rail. This page shows how we got
there from the plain tree, which misses the NED limit at the slow corner.

The network
-----------

==========  ==========================  ==========================
Device      Upper tree (PC side)        Lower tree (GND side)
==========  ==========================  ==========================
root A      PC to UA                    GND to LA
root A_N    PC to UAN                   GND to LAN
leaf B      UA to Y                     LA to Y_N
leaf B_N    UA to Y_N                   LA to Y
leaf A_N    UAN to Y_N                  LAN to Y
leaf A      UAN to Y                    LAN to Y_N
off device  UA to GND, UAN to GND       PC to LA, PC to LAN
==========  ==========================  ==========================

The UAN to Y leaf is gated by A while UAN hangs below an A_N root, so it
never conducts from PC. When A = 1 it only ties UAN to Y, and UAN then
follows Y. The same holds for LAN to Y_N in the lower tree. With these two
leaves the device graph is the same seen from Y and from Y_N (swap the two
rails and every device lands on a device), which is the graph of the
XOR/XNOR tree with other gate labels.

Why the plain tree misses
-------------------------

Two effects move the energy with the data.

The first acts in hold and recovery, when all inputs are low and every
evaluation device is off. The plain tree leaves a different number of off
devices with the full rail across them in each state (two plus twice B),
so the leakage from PC depends on B. It is worst at the slow corner and
1 MHz, where hold and recovery last 500 ns. The off device from each inner
node to the other supply evens the count out. With the A_N branch gated
as in the table above, the four states hold the same graph of devices, charged
nodes and conducting paths up to a renaming of the inner nodes. We checked
that by a graph comparison outside the project's scripts, so only the counts
in the table further down come from a committed script.

The second shows only when the inputs come from real cells. In the cell's
recovery the drivers are in their idle quarter, so A, A_N, B and B_N all
sit at the drivers' shared rail level, and every evaluation device conducts
a little. The plain tree then has three paths from PC to Y_N and one to Y,
so the leakage into the low rail depends on which rail is high. Gating the
A_N branch by A_N and A gives two paths to each rail.

The counts below come from ``char/network.tcl``, a switch-level reading of
each netlist at the end of evaluate (``tclsh char/network.tcl NETLIST CELL
and``). A charged node is an inner node at the high level, and a full
device is an off device with the high level on one side and 0 V on the
other.

Candidates
----------

=====  ============================  =======  ===========================  ==========================
Label  Network                       Devices  Charged nodes (00/01/10/11)  Full devices (00/01/10/11)
=====  ============================  =======  ===========================  ==========================
T      plain tree                    18       2 / 2 / 2 / 2                2 / 4 / 2 / 4
L      T with four off devices       22       2 / 2 / 2 / 2                6 / 6 / 6 / 6
S      T, A_N branch on A_N and A    18       2 / 2 / 2 / 2                4 / 6 / 6 / 4
SL     S with four off devices       22       2 / 2 / 2 / 2                8 / 8 / 8 / 8
X      XOR/XNOR on the tree          18       2 / 2 / 2 / 2                6 / 6 / 6 / 6
=====  ============================  =======  ===========================  ==========================

The device count includes the latch and both N7 fingers. Every device is
0.5 / 0.13 um. X is here for reference. Its schematic NED stayed near zero
in the review's probes.

The runs
--------

All figures come from one run of the study's configuration on the
schematic netlists, nominal devices, 10 fF a rail:

::

   signoff sim study/andnand/andnand.toml energy_tree energy_leak energy_sym \
       energy_symleak energy_xortree driven_tree driven_leak driven_sym \
       driven_symleak driven_xortree fmax_symleak --schematic -j 5

It ran on 2026-12-20 in 22.8 minutes on 5 cores (113 core-minutes, most of
it the 40 mismatch samples of the driven bench). The energy bench
(``char/energy.tcl``) drives the cell from ideal sources over all 16
transitions. The driven bench (``char/driven.tcl``) drives A and B from two
extracted ``lisca_notbuf_x1`` cells on the phase before, themselves driven
from ideal sources, and takes the total PC and CS energy of the drivers and
the cell in each of the drivers' periods. Its ``driver_ned_pct`` is the NED
of the drivers' share alone.

NED in % from the energy bench (cell alone):

=====  ==========  ===========  ==========  ===========
Label  tt, 1 MHz   tt, 10 MHz   ss, 1 MHz   ss, 10 MHz
=====  ==========  ===========  ==========  ===========
T      0.473       0.118        1.607       0.316
L      0.120       0.034        0.185       0.078
S      0.232       0.033        1.139       0.156
SL     0.0090      0.0006       0.0084      0.0009
X      0.0108      0.0005       0.0069      0.0017
=====  ==========  ===========  ==========  ===========

Eav of SL is 4.92 and 5.43 fJ at tt (1 and 10 MHz) and 4.31 and 4.72 fJ at
ss, against 4.52 to 5.10 fJ for T. The off devices cost about 8%.

NED in % of the total energy from the driven bench, with the drivers' own
NED after the slash:

=====  ===============  ===============  ===============  ===============
Label  tt, 1 MHz        tt, 10 MHz       ss, 1 MHz        ss, 10 MHz
=====  ===============  ===============  ===============  ===============
T      2.52 / 1.28      1.06 / 0.58      3.59 / 1.42      1.18 / 0.60
L      2.19 / 1.01      1.01 / 0.46      2.78 / 1.08      1.13 / 0.46
S      0.55 / 0.82      0.21 / 0.50      0.92 / 0.87      0.17 / 0.47
SL     0.28 / 0.67      0.20 / 0.40      0.28 / 0.67      0.21 / 0.38
X      0.04 / 0.09      0.14 / 0.27      0.02 / 0.04      0.09 / 0.16
=====  ===============  ===============  ===============  ===============

L meets the 0.3% target on the cell bench but misses the driven bench
by far, because its leakage paths in recovery still go three to one. S
fixes the recovery paths but not the hold leakage. SL does both, and is
the chosen network.

SL on the driven bench at the other frequencies of the rows gives 0.20%
(tt) and 0.21% (ss) at 13.56 MHz and 0.20% (tt) and 0.28% (ss) at 100 MHz,
with the drivers' NED at 0.34 to 0.38%. Most of what is left is in the
drivers' share. We have not probed it. A likely cause is that the cell
evaluates in the drivers' hold, so the channels under A, A_N, B and B_N,
whose potential follows the data, couple charge back into the drivers'
rails. fmax of SL is
959 MHz at tt and 601 MHz at ss.

Mismatch
--------

SL on the driven bench with 20 samples of ``mos_tt_mismatch`` at tt:

===========  ===========================  ==================  ======================
Frequency    NED (least / median / most)  Samples over 1.0%   de, mean and 3 sigma
===========  ===========================  ==================  ======================
1 MHz        1.20 / 2.62 / 5.03%          20 of 20            0.06%, -1.72 to 1.84%
13.56 MHz    0.93 / 1.92 / 3.53%          18 of 20            0.04%, -1.70 to 1.78%
===========  ===========================  ==================  ======================

The drivers' own NED over the same samples is 1.79 / 3.14 / 6.81% at
1 MHz and 0.92 / 2.20 / 5.25% at 13.56 MHz. So the two-input stage under
mismatch misses the NED limit, and the cause is the one of the NOT/BUF
chain (the recovery residue and the input devices' leakage in recovery,
see the pipeline study). No network choice can remove it, and the
two-input cells are drawn with the NOT/BUF widths meanwhile. The slow
corner's mismatch samples were not run for this study.

What was not done
-----------------

The candidates are schematics without wiring capacitance, and the layout
adds its own imbalance (the balance report and the extracted rows judge
that). The driven bench takes the drivers' energy per drivers' period, so
the cell's recovery falls into the next window. Widths other than
0.5 um, other roots (B at the root of one tree) and other pairs of off
devices were not tried.

The drawn cell
--------------

``cells/lisca_andnand_x1/lisca_andnand_x1.tcl`` draws SL with the upper
tree in the lower p-region and the lower tree as its mirror image about
y = 3.78. The first clean layout gave an extracted NED of 7 to 14%,
although the schematic gives 0.009%. Three kinds of wiring capacitance had
to be evened out, and they are worth knowing before the XOR/XNOR cell is
drawn.

=========================================  ==================================  ===============
Coupling                                   Why it moves the energy             Weight
=========================================  ==================================  ===============
an input rail to PC or CS                  a high input falls in hold while    1.3 to 1.4 aJ
                                           PC is at VDD                        per aF
an inner node to a rail or input           a charged inner node is lost in     about 0.34 aJ
                                           the next idle quarter               per aF
Y or Y_N to an input                       as the first row                    0.8 to 1.6 aJ
                                                                               per aF
=========================================  ==================================  ===============

After the rework the clock couplings of each input pair agree within
7 aF, and the extracted NED is 0.35 to 0.42% at 1 to 13.56 MHz and 0.70% at
100 MHz at both corners (sign-off rows ``andnand_x1_ned`` and
``ornor_x1_ned``).

The drivers see two more kinds, which the cell's own bench cannot see
because it drives the inputs from ideal sources. The driven bench gave the
drivers' NED as 3.5 to 4.0% on the first balanced layout.

The first is the coupling between the two input pairs, which run side by
side. It was C(A, B) = 1137 aF against C(A, B_N) = 620 aF and C(A_N, B_N)
= 989 aF against C(A_N, B) = 738 aF. A rail that rises while its
neighbour stays low has to charge that coupling, so the two drivers
carried 2126 aF of it in states 01 and 10 and 1358 aF in states 00 and 11.
We took capacitors out of the bench's netlist: with every capacitor on the
input rails gone the drivers' NED fell from 3.50% to 0.27% (tt,
13.56 MHz), and with only the inner nodes' capacitors gone it stayed at
3.41%. Moving B and B_N between the A and A_N bars brought
C(A, B) + C(A_N, B_N) - C(A, B_N) - C(A_N, B) from 768 aF to 10 aF and
the drivers' NED to 1.93% (tt, 13.56 MHz).

The second is each input rail's own load to GND and VNW. A driver pays
about 0.19 aJ per aF of it while its rail is high, and A_N and B_N carried
169 and 140 aF more than A and B. Extending the A bar and the B line past
the pins evens that out. The drivers' NED is now 0.51 to 0.82% at 10,
13.56 and 100 MHz but 1.46% (tt) and 1.32% (ss) at 1 MHz, where the
complement rails are still the dear case and the windows of one input
state spread by about 20 aJ, so ``andnand_x1_driver_ned`` misses there. The
weights in this section come from runs of the benches' decks with 100 aF
added between one pair of nets at a time.
