# Extracted comparator netlist with merged fingers

## 1 Purpose

Magic's extraction of the drawn comparator core writes every finger as a device of its own. The converter benches that simulate the extracted core therefore carry about four times the core's devices of the schematic, and the offset bench's mismatch samples run over their budget. `scripts/merge_fingers.py` writes the same netlist with each set of parallel fingers as one device, and the comparator cell of both sign-off configurations names it as its `extracted` netlist. signoff matches that netlist to the schematic before any bench simulates it.

## 2 Build

`make extracted`, which `make all` includes, builds the netlist in three steps.

| Step | Command | Output |
|---|---|---|
| 1 | `make layout` | `build/layout/comparator.gds` |
| 2 | `signoff extract build/extracted/magic/comparator.toml comparator --to build/extracted/magic` | `build/extracted/magic/comparator.spice` (Magic's netlist) |
| 3 | `python3 scripts/merge_fingers.py build/extracted/magic/comparator.spice build/extracted/comparator_merged.spice` | the merged netlist |

Once a cell names its own `extracted` netlist, `signoff extract` copies that netlist rather than Magic's. Step 2 therefore runs on a copy of `signoff/comparator.toml` without the key, which the rule writes into `build/extracted/magic`.

## 3 Netlist form

Devices merge where the model, the length, the finger width, the gate and the bulk agree and the two ends of the channel are on the same pair of nets, in either order. The merged device keeps the finger's width and takes `m` copies, with `mult` equal to `m`. Its `ad`, `as`, `pd` and `ps` are the fingers' totals on each end of the channel divided by the copies, so that the copies together hold the fingers' whole junction areas and perimeters. A device whose four terminals are all on one net (a shorted dummy) carries no current and no charge and is dropped, as signoff's match drops it. Capacitors, resistors and the MIM devices are copied unchanged.

The form follows from two facts of the kit's models, as ngspice-45 reads them. First, ngspice picks the size bin from the whole width and not from the width of a finger, and the kit's width factors of the threshold shift take the whole width as well. Second, the kit scales each device's mismatch by the square root of `l * w * mult`, while the `m` copies of one instance share one draw. One device of the summed width with the summed `nf` therefore takes another bin than its fingers. The table below gives one 6 / 0.3 um nfet_01v8 finger set of eight at tt, in the `combined` models that signoff loads, at a gate voltage of 0.9 V and a drain voltage of 0.6 V, from development decks run by `ngspice -b` and not kept in the project.

| Form | Bin | Drain current (mA) | Capacitance at the drain (fF) |
|---|---|---|---|
| eight fingers, w=6 each | 5 to 7 um | 1.32636 | 26.9214 |
| w=6 m=8 mult=8 | 5 to 7 um | 1.32636 | 26.9214 |
| w=48 nf=8 | 7 um to 1 mm | 1.34525 | 27.2758 |

The `m` form gives the fingers' figures to all six digits, and the `nf` form is 1.4 % high in current. With `mult` set, the one draw has the spread of the whole area. In 1000 draws of each form (tt_mm, seed 11) the threshold shift of a single finger spread by 3.18 mV and that of the `m` form by 1.11 mV, a ratio of 2.86 against the expected square root of 8 (2.83). Without `mult`, all copies would share the spread of one finger. signoff's match multiplies by `m` only, so it reads each merged device with the summed width.

## 4 Device counts

The counts below are those of the layout of commit 2368e88, extracted and merged as in section 2.

| Netlist | MOS devices | MIM capacitors | Resistors | Wire capacitors |
|---|---|---|---|---|
| Magic's extraction | 346 | 6 | 2 | 322 |
| merged | 71 | 6 | 2 | 322 |
| schematic, flattened | 74 | 6 | 2 | none |

The merge drops ten shorted dummies. The schematic holds three more MOS devices than the merged netlist because each stage's clamp is drawn there as two parallel pfet_01v8 devices with drain and source exchanged, which the match merges.

## 5 Simulation compared

Each bench was run at tt, once on Magic's netlist and once on the merged netlist, by `signoff sim CONFIG BENCH --corner tt` with the configuration's `extracted` key removed for Magic's run. The table gives the figures.

| Bench | Figure | Magic's netlist | Merged netlist |
|---|---|---|---|
| noise (comparator.toml) | vn_uv (uV rms) | 77.2175 | 77.2183 |
| noise (comparator.toml) | k12, k23 | 0.90942, 0.88057 | 0.90942, 0.88057 |
| noise (adc.toml) | vn_uv (uV rms) | 77.2175 | 77.2183 |
| latch (adc.toml) | wrong_decisions | 0 | 0 |
| latch (adc.toml) | latch_at (V) | -0.53961 to 0.55713 | -0.53961 to 0.55713 |
| offset, nominal (--samples 0) | vos_mv | -0.077391 | -0.077392 |
| offset, nominal (--samples 0) | bracket_mv | 0.048742 | 0.048742 |
| offset, sample 1 (--samples 2) | vos_mv, vos_raw_mv | -0.0689, 1.239 | -0.0067, 0.528 |
| offset, sample 2 (--samples 2) | vos_mv, vos_raw_mv | -0.1359, -0.081 | -0.0966, 1.931 |

The noise differs by 0.001 %, and every decision is the same. A mismatch sample draws once a device, so the merged netlist draws fewer numbers and its samples are other samples of the same spread: sample figures agree only in distribution.

## 6 CPU time

The table gives the user CPU time of each `signoff sim` run, as `/usr/bin/time -v` read it, with Magic's extraction and the model loading included. Other work shared the machine during the runs, and two runs went side by side, so the figures carry some spread.

| Run | Magic's netlist | Merged netlist |
|---|---|---|
| `signoff sim signoff/comparator.toml noise --corner tt` | 8.4 s | 8.8 s |
| `signoff sim signoff/adc.toml latch --corner tt` | 68.8 s | 44.7 s |
| `signoff sim signoff/adc.toml offset --corner tt --samples 0` | 259.6 s | 141.0 s |
| `signoff sim signoff/adc.toml offset --corner tt --samples 2 -j 1`, both samples | 560.8 s | 350.7 s |
| the same, a sample | about 4.7 min | about 2.9 min |

## 7 Sign-off

`signoff run signoff/comparator.toml --only drc,lvs,pex` passed on the merged netlist: drc found no violation, lvs matched 82 devices and 18 ports of the layout, and pex read 1761 fF of wiring in the merged netlist, which is Magic's whole figure. signoff refuses a netlist that does not match: the merged netlist with `m=40` taken off the two rst1 nfets failed with "XM1a is nfet_01v8_lvt W=400 L=0.15 in the schematic and W=10 L=0.15 in the layout".

The remaining checks, run apart by `signoff run signoff/comparator.toml --only faults` and `--only lock,spec,rebuilt,goals,lef`, gave the verdicts that the note Comparator core layout (sections 4 and 6) gives for Magic's netlist. The planted C12 plate exchange is caught by lvs. The noise row fails only because the bias cell and the DAC array have no layout yet, and its item noise/schematic passes with 69.1 to 92.0 uV rms over the four corners. `signoff run` was not run whole.

## 8 Open points

The merged netlist cuts the offset bench to about 2.9 CPU minutes a sample here, still over its budget of 1 minute. Where the rest of the time goes in the converter around the core was not measured here. The schematic writes its multi-finger devices as one device of the whole width with `nf`, which ngspice bins by the whole width (section 3), so the schematic and the extracted core simulate some devices from different bins.
