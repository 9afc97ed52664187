# Known misses

Test cases that fail on the present code. Each stays in the suite under the
tcltest constraint `knownMiss`, which is off by default, so it does not fail
CI; `tclsh tests/all.tcl -constraints knownMiss` runs them.

| test | file | why it fails |
|---|---|---|
| parse-13 | mismatch_probe.test | `lisca::probe::parse` accepts a log cut inside its last printed value, because the cut value still reads as a number and the log has no end marker. A killed or failed ngspice still fails the run through its exit status. |
