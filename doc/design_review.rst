Design review
=============

Before any layout, the Lisca architecture went through a design review
against its requirements, looking for faults in ordinary operation, for
behaviour at limits, errors and mode changes, and for overruns of the
budgets. Each case was worked through with ngspice runs on ideal schematics
(kit lv models at both corners, 10 fF a rail), not on extracted layout.
Findings R1 to R9 were fixed in the architecture, and no requirement or limit
was eased. D1 was found later, while drawing ``lisca_notbuf_x1``.

The last column says what covers each finding at this stage, that is, which
test or sign-off run would fail if the fault came back. Where nothing covers
a finding yet, it names the part of the work that brings the cover. The table
records coverage, not results.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The full two-level tree in ``lisca_andnand_x1`` fails the NED limit at
       the slow corner and 1 MHz, because the charged internal node of the
       idle branch and the number of off devices with the full rail across
       them both move with B, so hold and recovery leakage depends on the
       data.
     - high
     - The AND/NAND network is chosen by a schematic study at the slow corner
       and 1 MHz before any two-input layout, keeping charged nodes and
       full-voltage off devices equal on both sides in every input state. The
       chosen network must reach a schematic NED of 0.3% or less. The swap
       fault's NED entry is added only once ``andnand_x1_ned`` passes on a
       clean copy.
     - The AND/NAND network study (``doc/andnand_study.rst``, run by
       ``signoff sim study/andnand/andnand.toml ... --schematic``) reproduces
       the failing case (the plain tree at 1.61% at ss and 1 MHz) and
       chooses a network at 0.008%, which the drawn cell holds to 0.35 to
       0.70% after extraction. ``tests/network.test`` checks the
       charged-node and full-device counts of ``char/network.tcl`` against
       counts worked out for the tree (2 plus twice B). In every sign-off run
       the rows ``andnand_x1_ned`` and ``_nsd`` judge the extracted cell at
       ss and 1 MHz, and ``andnand_x1_driver_ned`` judges it behind extracted
       NOT/BUF drivers.
   * - R2
     - The energy cross-check compared the whole-cycle integral of an RC
       fixture with the closed-form loss of one ramp, which differ by exactly
       a factor of 2, so a script tuned to match would halve every Eav and
       pass the Eav rows falsely.
     - high
     - Compare the whole cycle (ramp up, hold of at least 5 RC, ramp down)
       with twice the one-ramp loss,
       2 (RC/T) C V² (1 - (RC/T)(1 - exp(-T/RC))), at RC/T = 0.04 and 0.5.
     - ``tests/energy_bench.test`` (``rc-*``) runs the energy bench's own
       deck writer and integral on an RC stand-in at RC/T = 0.04 and 0.5 and
       holds every cycle within 1% of twice the one-ramp loss, and no cycle
       within 1% of one ramp's or four ramps' loss. The 1/250 run at RC/T =
       0.04 misses by 1.19% and is a listed known miss, so the bench takes
       its figures from the 1/1000 run.
   * - R3
     - The mirror-paired clock tracks carry eight different nets, so in place
       Y's wiring lies under PC1 to PC4 and Y_N's under CS1 to CS4. The
       unequal coupling can push a cell past the NED limit, while its own
       bench, which has no Metal3, sees nothing.
     - high
     - A Metal2 plate on GND under the whole clock band, notched only for the
       PC and CS stubs, with Y and Y_N on Metal1 and below inside the band.
       The balance report is also taken on each slice inside the block, and
       the block's own NED row judges the cells in place.
     - Partly. The shield is part of the slice template
       (``tech/lisca_template.tcl``) and is drawn in every slice with Y and
       Y_N. ``make balance`` (``char/balance.tcl``, run by ``make test``)
       prints C(Y, X) - C(Y_N, X) for PC, GND, CS and VNW from each extracted
       cell, so the shield's share of each rail is seen on the cell. The
       cause itself, the Metal3 clock tracks, exists only in the block, so
       the balance of each slice in place and ``keyxor8_ned`` come with the
       key-XOR block.
   * - R4
     - The function test sampled outputs in the middle of a ramp, where a
       correct rail is still close to VDD/2, so ``keyxor8_function`` could
       fail on a correct block.
     - high
     - Compare only where no PC ramps: the last 5% of evaluate, mid-hold, the
       first 5% of recover and mid-idle, expecting value, value, value and
       null.
     - Not covered yet. Comes with the key-XOR block.
   * - R5
     - The rows implied more ngspice time in one sign-off run than the CI
       budget of 60 minutes of wall time on 2 cores allows, before DRC, LVS
       and OpenROAD.
     - high
     - Converged tolerances that allow a maximum step of 1/250 of the period,
       a light fmax deck with 8 bisection steps, characterisation once inside
       signoff's spec check, and a budget of 35 core-minutes of ngspice.
     - Measured at each landing. For the slice template and first cells,
       ``.ci/run`` on a clean clone took 26 s on 8 cores and 33 s pinned to
       2 cores, with no energy bench yet. With the energy and fmax benches it
       took 135 s on 8 cores (commit e673549), and with the chain bench
       559 s on 8 cores (commit 19fc271, see C5). One energy run with its
       quarter-step repeat takes 9.3 to 10.2 core-seconds and one fmax
       search 7.7 to 8.0 core-seconds on the extracted NOT/BUF.
   * - R6
     - A symmetric RC fixture draws the same energy every cycle, so as a NED
       floor it reads zero and cannot see the cell's own integration error.
       With the default chgtol (1e-14 C, about a rail's whole charge) that
       error depends on the data.
     - medium
     - chgtol = 1e-20, abstol = 1e-15, vntol = 1e-9 and reltol = 1e-6. Every
       energy run is repeated at a quarter of its step, the larger NED is
       printed with the difference as ``ned_step_pct``, and no floor is
       substituted.
     - ``char/energy.tcl`` runs every energy simulation at 1/250 and at
       1/1000 of the period and prints the larger NED with ``ned_step_pct``.
       ``tests/energy_bench.test`` (``figures-*``) checks that the larger NED
       is printed whichever run gives it, and (``coupling-*``) that the low
       rail's peak of the extracted NOT/BUF at 1 MHz agrees between the two
       steps within 5%.
   * - R7
     - With A_N, B_N and Y_N pins at the mirror positions of A, B and Y, a
       mirror-symmetric gate needs f(not A, not B) = not f(A, B), which
       neither AND nor XOR satisfies.
     - medium
     - The two-input gates draw their upper and lower leaf paths as identical
       copies, with PC and GND reaching both trees alike. A balance report
       gives C(Y, X) - C(Y_N, X) for X in PC, GND, CS, A, A_N, B and B_N.
     - ``lisca_andnand_x1`` and ``lisca_xorxnor_x1`` draw the lower tree as
       the upper tree's mirror image about y = 3.78, and LVS checks the
       result. ``make balance`` (``char/balance.tcl``) prints what the copies
       leave unequal in every ``make test``: C(Y, X) - C(Y_N, X) for PC, GND,
       CS, VNW and every input rail, and the same for each input pair, from
       the extracted netlists. ``tests/balance.test`` holds it to a
       hand-written netlist with a 0.5 fF difference, with the rails
       exchanged, and to Magic's own extraction of two cells. The energy
       rows of both cells and the driven rows judge the effect on NED.
   * - D1
     - Exact mirror symmetry about y = 3.78 is impossible for NOT/BUF, because
       A, A_N, Y and Y_N must each cross the centre line (see below).
     - high
     - ``lisca_notbuf_x1`` is drawn point-symmetric, turned 180 degrees about
       the slice centre (x = W/2, y = 3.78), with its data pins on x = W/2.
     - The balance report (later step, not covered yet) and LVS.
   * - R8
     - A null or both-high pair through evaluate leaves both rails of a
       NOT/BUF just above VDD/2. The next stage then conducts PC to GND,
       draws many times its normal energy and settles at random.
     - medium
     - One register drives each pair from Q and Q_N and changes only in
       PC1's idle quarter. The Verilog model gives X for a null or both-high
       pair during evaluate. D and K are valid a quarter before PC1's first
       evaluate.
     - Partly. The NOT/BUF and AND/NAND Verilog models give X for a null or
       both-high pair during evaluate, tested by ``tests/notbuf_model.test``
       and ``tests/andnand_model.test`` (a null or both-high pair on either
       input). The register drive comes with the routed block and is not
       covered yet.
   * - R9
     - ``legal = "A ^ A_N"`` made the null spacer illegal, yet the four-phase
       vectors pass through it in every hold, recover and idle quarter.
     - medium
     - ``legal = "!(A & A_N) & !(B & B_N)"``, so null is legal and both high
       is not.
     - The ``logic`` check of ``signoff run signoff/lisca.toml``, which
       drives ``lisca_notbuf_x1`` through its four-phase vectors with the
       new ``legal``.
   * - E1
     - The energy figures take CS from an ideal source that takes its charge
       back, so they leave out what a CMOS CS buffer draws.
     - low
     - The specification and the datasheets say so.
     - Nothing, as no figure changed.

D1: NOT/BUF cannot be a mirror image
------------------------------------

The mirror about y = 3.78 maps A to A_N and Y to Y_N, but each of those nets
is needed in both halves of the cell. N5 sits in the Y half and takes A_N,
while P2 and N2 sit in the Y_N half and take Y. So each net has to cross the
centre line. A shape that crosses the centre line overlaps its own mirror
image and would have to carry both nets.

The cell is therefore drawn point-symmetric, turned 180 degrees about the
slice centre (x = W/2, y = 3.78, with W the slice width). The turn also maps Y
to Y_N and A to A_N, and it leaves PC, CS, GND and VNW on themselves, so every
C(Y, X) equals C(Y_N, X) for those nets. The data pins sit on the vertical
centre line x = W/2, where the turn and the mirror agree, so the template's
pin rule (the complement at the mirror position) still holds. N7 keeps one
finger in each p-region, and the turn maps the two fingers onto each other.

The turn has a price at the clock pins. A stub at x is turned to W - x, so
PC and CS each come as two stubs, one serving each half, and the two are
joined only by the level above. The assembler must therefore drop a Via2 on
both PC stubs and on both CS stubs, not on one of each. The stubs also cut
the GND shield into a centre piece and two edge pieces, each strapped to a
GND rail in a data band.

D1 replaces the part of R7's fix that kept NOT/BUF exactly mirror-symmetric.

Second review
-------------

A second review of the architecture raised three more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - Case
     - Failing case
     - Status
   * - 1
     - The routed wiring of a rail pair is not matched. OpenROAD routes the
       two rails of a pair on their own (for example Q and Q_N to the capture
       registers), so their capacitances can differ and unbalance the stage
       that drives them.
     - Not built yet. The rule (matched pairs with matched neighbours, and
       the block's energy bench on the routed netlist) is in the
       specification, with the rows ``keyxor8_routed_ned`` and
       ``keyxor8_routed_nsd``, both listed in ``signoff/pending``.
   * - 2
     - A two-input cell can load the two rails of an input pair unequally (A
       against A_N, or B against B_N), which unbalances the stage that drives
       the pair.
     - Not built yet. The driven bench and the input terms of the balance
       report are in the specification, with the rows
       ``andnand_x1_driver_ned``, ``xorxnor_x1_driver_ned`` and their NSD
       rows, listed in ``signoff/pending``.
   * - 3
     - Ordinary device mismatch between the two halves of a cell may push NED
       past the 1.0% limit, and the benches, on nominal devices, cannot see
       it.
     - Still open, and listed. On the extracted cell alone at tt, the sign-off
       run of the chain landing gives NED from 0.12% to 5.84% over 20
       mismatch samples at 1 MHz, 17 of them over 1.0%, and a chain of three
       stages puts all 20 over (Mismatch study of the NOT/BUF energy
       balance). The energy step follows the recovery residue, which follows
       the P1 to P2 threshold difference, as the case said, and in the chain
       the leakage of N3 to N6 in recovery adds to it. An earlier schematic
       probe found that uniform widening meets the limit only at sixteen
       times the widths, at twice the Eav limit. The rows
       ``notbuf_x1_ned_mismatch``, ``chain_notbuf_x1_de`` and
       ``chain_notbuf_x1_ned_mismatch`` stand in ``signoff/pending``.

Review of the pipeline and mismatch change
------------------------------------------

The architecture gained its section on mismatch and the pipeline after two
probes on this machine, one on the extracted NOT/BUF with gear integration
and one on schematic NOT/BUF chains under the kit's mismatch models. A review
of that change raised the findings below. The chain bench (``char/chain.tcl``)
answers most of them, and its rows are in ``signoff/lisca.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Trapezoidal integration gives the extracted NOT/BUF a false NED of
       0.75 to 2.5% at 1 MHz, all of it around the CS edges, and PULSE and
       PWL breakpoints 1e-17 s apart stopped a run at 13.56 MHz.
     - high
     - Every energy deck integrates with gear, and every source of a deck is
       a PWL on one time base. Every time in a deck (PWL corners, the stop
       time, measure windows) is written by one formatter, so that one
       instant is one number.
     - ``char/bench.tcl`` writes every deck of the energy, fmax and chain
       benches. The nominal NOT/BUF rows of the sign-off run give NED of
       0.02% or less at both corners and all four frequencies.
   * - P2
     - In a chain the stage before shares its rails during this stage's
       recovery, so both inputs sit near 0.25 V while PC is high, and the
       devices on the false input leak below threshold. The lone-cell bench
       holds its inputs at 0 V and cannot see it.
     - high
     - The chain bench judges the secure property on three extracted stages
       a quarter period apart.
     - Rows ``chain_notbuf_x1_ned``, ``_nsd``, ``_de`` and
       ``_ned_mismatch``, with the direct probes of the middle stage printed
       beside them.
   * - P3
     - A CS pulse that rises while PC is still at 0.6 V in recovery lifts the
       low rail to 0.3 to 0.4 V and carries the shared level into the next
       stage's hold.
     - high
     - Rejected. The CS pulse stays as specified, rising at the start of
       idle.
     - ``notbuf_x1_coupling`` on the cell as specified. The later CS pulse
       of the pipeline study is a different remedy (it rises later, not
       earlier).
   * - C1
     - A three-stage chain stops with "Timestep too small" at the energy
       deck's tolerances, whatever the method, step or source type.
     - high
     - Each stage after the first enters at its own first idle quarter (PC
       at 0 V and CS high until then), so no latch starts balanced on a high
       PC. CS edges are raised-cosine steps in eight straight pieces. The
       chain deck uses abstol = 1e-11 and trtol = 3 with chgtol = 1e-20,
       reltol = 1e-6 and gear, at a maximum step of 1/2000 of the period,
       repeated at 1/8000 for nominal runs. At abstol = 1e-15 or 1e-12 runs
       still stopped at CS edges, because the step after a PWL corner falls
       to femtoseconds, where C dV/dt turns voltage rounding into more branch
       current than abstol allows.
     - The nominal chain runs at both corners and 1, 10, 13.56 and 100 MHz.
       Its NED floor is 0.0018% (tt) and 0.0031% (ss) at 1 MHz and 0.0065%
       (tt) and 0.0085% (ss) at 13.56 MHz (runs of ``char/chain.tcl`` by
       hand on the extracted cell, nominal models, this landing).
   * - C2
     - The middle stage's energy is not its own, because the next stage's
       input devices push charge back through its latch into its PC.
     - high
     - The chain's figure is the total energy of every PC and CS source per
       period, with each stage's share printed beside it.
     - ``char/chain.tcl`` prints ``stage1_fj`` to ``stage3_fj`` and their
       total. ``tests/chain_bench.test`` holds the shares to an independent
       integral of all six sources.
   * - C3
     - Twenty passing samples at tt bound the failure rate only below 14%.
     - high
     - A signed figure per sample, ``de_pct``, held within 1% at its mean
       plus or minus three sigma, beside every sample's NED.
     - Row ``chain_notbuf_x1_de`` (``statistic = "3sigma"``). The slow
       corner's mismatch samples belong to the pipeline study.
   * - C4
     - Width sweeps gave no trend, and a split of the energy by quarter
       cannot tell residue from leakage.
     - high
     - Direct probes: the high rail at the end of each stage's recovery, and
       the charge through P1, P2 and N3 to N6 of the middle stage during its
       recovery.
     - ``residue1_mv`` to ``residue3_mv`` with their Y = 1 minus Y = 0
       differences, and ``q_p1_fc`` to ``q_n6_fc`` with theirs, printed by
       every chain run.
   * - C5
     - The chain was missing from the budget. A schematic chain sample with
       its quarter-step repeat took 51 core-seconds, so 22 runs at four
       frequencies would have used the whole ngspice budget.
     - high
     - The chain has its own line in the budget. Only nominal runs are
       repeated at a quarter step, and the ngspice budget is 70
       core-minutes.
     - Measured at this landing on the extracted chain, one thread a run,
       eight runs at a time on 8 cores. A nominal run with its repeat (1/2000
       and 1/8000 of the period) took 120, 127, 119 and 137 core-seconds at
       tt and 132, 120, 127 and 129 at ss (1, 10, 13.56 and 100 MHz). A
       mismatch sample at 1/2000 alone took about 40 core-seconds (tt,
       13.56 MHz). One sign-off run therefore spends about 17 core-minutes
       on the eight nominal chain runs and 27 on the 40 samples, 44 in all,
       which is over the 25 core-minutes planned for the chain. The whole
       spec check took 54 core-minutes of ngspice and Tcl in one run of
       ``signoff run signoff/lisca.toml --only spec`` (7.4 minutes on 8
       cores), within the 70 core-minutes of ngspice.
       ``.ci/run`` on a clean clone of commit 19fc271 took 559 s (9.3
       minutes) on this machine's 8 cores. ``make repeat``, part of
       ``make test`` since commit 4004233, runs the worst sample of each
       frequency again at 1/8000 of the period (10.3285% against 10.3305%
       at 1 MHz, 3.9992% against 4.0008% at 13.56 MHz) and adds about 160 s
       in series, so ``.ci/run`` on a clean clone of commit 4a456f6 took
       787 s (13.1 minutes) on 8 cores. On 2 cores the spec check alone
       would take about 27 minutes, which leaves the 60 minutes of the CI
       budget, but the chain's own line is missed.
