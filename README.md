# Lisca

Lisca is a library of secure adiabatic cells for IHP SG13G2 at 1.2 V. Every gate is dual-rail and runs from a trapezoidal power-clock (PC), with a cross-coupled latch, two copies of its evaluation network and one charge-sharing transistor driven by a CS clock. Such a gate draws nearly the same energy from its power-clock whatever data it carries, so a smartcard's key-mixing datapath built from it does not leak key bits through its supply current. The cells are one-bit slices, 7.56 um high, that tile into a four-phase pipeline. They are drawn from our own Magic scripts on the kit's lv devices, extracted, and judged by the project's sign-off.

## Building and testing

```
make         # builds every cell from source into build/ and extracts it
make test    # runs the unit tests and the sign-off
```

`make` runs each cell's Magic script (`cells/NAME/NAME.tcl`) in batch, which writes `build/gds/NAME.gds` and `build/lef/NAME.lef`, and then `signoff extract`, which writes `build/extracted/NAME.spice`. `make views` copies the built LEF views over the committed ones in `cells/`. `make test` runs the tcltest suites (`tests/all.tcl`), the balance report and then `signoff run signoff/lisca.toml`, and prints `signoff/pending`. `make balance` alone prints the balance report, C(Y, X) - C(Y_N, X) and the same for each input pair from every extracted slice, and writes it to `build/balance.txt`. CI runs `.ci/run`, which installs what is missing, checks the tools and calls `make test`. `make datasheets` writes `cells/NAME/NAME.md` from the figures of the last sign-off run.

One bench can be run by hand on the extracted netlists, for example

```
signoff sim signoff/lisca.toml energy_notbuf_x1 --corner typ_1p20V_25C
signoff sim signoff/lisca.toml energy_notbuf_x1 --corner typ_1p20V_25C --samples 20
```

where `--samples` draws that many mismatch samples with fixed seeds. Each run leaves its decks and ngspice logs under `build/signoff/lisca.sim.BENCH/spec/`.

## Cells

| cell | kind | function | state |
|---|---|---|---|
| `lisca_notbuf_x1` | slice | Y = A, dual-rail | drawn, clean in the kit's DRC and LVS, energy, fmax and nominal chain rows met at both corners; the mismatch rows miss (see `signoff/pending`) |
| `lisca_andnand_x1` | slice | Y = A & B, dual-rail; OR/NOR when every rail pair is exchanged | drawn, clean in the kit's DRC and LVS, energy, fmax and OR/NOR rows met at both corners; the NOT/BUF drivers of its inputs miss the NED limit at 1 MHz (see `signoff/pending`) |
| `lisca_xorxnor_x1` | slice | Y = A ^ B, dual-rail | drawn, clean in the kit's DRC and LVS, energy, fmax, driven and nominal chain rows met at both corners; behind NOT/BUF drivers under mismatch it misses (see `signoff/pending`) |
| `lisca_endcap` | slice | none, well and substrate ties | drawn, clean in the kit's DRC and LVS |
| `lisca_tilearray` | slice array | none, every ordered pair of the four slices in N and FS, side by side and stacked | clean in the kit's DRC and LVS, so every junction is |

Every cell, specification row and fault that is not built yet is listed in `signoff/pending`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, logic, specification rows, faults |
| Magic 8.3 | drawing and writing GDS and LEF (`ihp-sg13g2.magicrc` of the kit) |
| Netgen, KLayout | called by `signoff` for LVS and the kit's DRC deck |
| ngspice 45 | simulation with the kit's OSDI models; the energy benches integrate with gear |
| Icarus Verilog | the Verilog models' tests |
| tclsh 8.6 with tcltest | checks, benches, characterisation scripts and their tests |
| python3 | called by `signoff` and by the kit's KLayout decks |
| GNU make, patch | the build and signoff's fault check |

The kit is IHP SG13G2 under `$PDK_ROOT` (default `/opt/pdk`). Only a last line of `SIGNOFF PASS` from `signoff run signoff/lisca.toml` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

`signoff` and the EDA tools come with the machine image, not from a package registry. Debian's archive serves Magic, Netgen (`netgen-lvs`), ngspice, KLayout and Icarus Verilog in other versions, and `.ci/run` installs those where a tool is missing, but the project has been run only with the image's versions. Nothing serves `signoff` or the kit, so `.ci/run` stops with a message when either is missing.

## Layout of the repository

| path | contents |
|---|---|
| `tech/lisca_template.tcl` | the slice template, the one place its numbers are stated |
| `tech/lisca_draw.tcl` | Magic drawing helpers for the slice scripts |
| `tech/lisca_rules.tcl` | device offsets from the kit's rules, shared by the slice scripts |
| `tech/check_template.tcl` | our check of the template's pin rules on each slice's LEF |
| `cells/NAME/` | schematic (`.spice`), Magic script (`.tcl`), Verilog model (`.v`) and LEF |
| `char/` | benches: energy (`energy.tcl`), fmax (`fmax.tcl`), the three-stage chain (`chain.tcl`), a two-input cell behind NOT/BUF drivers (`driven.tcl`), their shared deck writer (`bench.tcl`), the two-input spread deck (`spread_2in.sp`, written by `spread_deck.tcl`, with its post script `spread.tcl`), the end-cap and tile-array benches, the balance report (`balance.tcl`), the switch-level count of a two-input network (`network.tcl`) and the datasheet generator |
| `signoff/` | `lisca.toml`, the locked `lisca.limits.toml`, `pending` |
| `study/pipeline/` | schematic variants of NOT/BUF and the configuration of the pipeline study, run with `signoff sim` only |
| `study/andnand/` | candidate AND/NAND networks and the configuration of the network study, run with `signoff sim` only |
| `tests/` | tcltest suites; `cases/` own inputs, `faults/` deliberate test bugs |
| `doc/` | the specification, the design review, the mismatch study, the pipeline study, the AND/NAND network study and the two-input spread study |
