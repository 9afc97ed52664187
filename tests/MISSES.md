# Known misses

Test cases that fail on the present code. Each stays in the suite under the
tcltest constraint `knownMiss`, which is off by default, so it does not fail
CI; `tclsh tests/all.tcl -constraints knownMiss` runs them.

| test | file | why it fails |
|---|---|---|
| rc-1 | energy_bench.test | At RC/T = 0.04 (signoff's quarters, 1 MHz, 10 fF) the energy deck at 1/250 of the period reads 1.092725 fJ a cycle, 1.19% below twice the closed-form loss of one ramp (1.10592 fJ). At 1/1000 it reads 0.28% low, and at RC/T = 0.5 both steps are within 0.11%. The bench reports every figure from its 1/1000 run for this reason, and the 1/250 run counts only in the larger NED and NSD. |
| cell-1 | chain_bench.test | In the nominal chain at tt and 13.56 MHz the middle stage's share is 2.978 fJ, while the one-cell bench at 10 fF plus the 1.037 fF of wiring on the next stage's pin A gives 3.680 fJ, 19% apart against the 5% the test allows. By quarter, the chain's middle stage gets energy back in hold (-0.48 fJ against +1.02 fJ), when the third stage evaluates and pushes charge through its input devices into the middle stage's high rail and PC2. The third stage, which drives no further stage, is within 0.8% of the one-cell bench at 10 fF. |
