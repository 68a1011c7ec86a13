# dinpulse-layoutkit

dinpulse-layoutkit is a library of parameterised Magic Tcl layout primitives for the SkyWater sky130 process. Its first proof is a return-to-zero feedback DAC for continuous-time delta-sigma modulators whose pulse width is set by an RC discharge and not by the clock. A capacitor C_d is charged to VREF1 in phase I, released through R_d at a fixed delay after the master clock edge, and a zero-crossing detector holds the feedback switches on until the sensed node falls through VREF2, so the pulse lasts R_d C_d ln(VREF1 / VREF2) whatever the clock jitter. The technique is the RC discharge detection of "A Fixed-Pulse Shape Feedback Technique with Reduced Clock-Jitter Sensitivity in Continuous-Time Sigma-Delta Modulators", section II. A StrongARM quantizer built from the same primitives follows the DAC.

## 1. Status

The following table lists the cells of the DAC and where each one stands.

| Cell      | Schematic | Layout | Sign-off                                                              |
|-----------|-----------|--------|-----------------------------------------------------------------------|
| rc_core   | yes       | yes    | drc, lvs, pex pass; rc row met at tt, ss, ff; extraction fault listed |
| zcd       | yes       | yes    | drc, lvs, pex pass; timing, offset and noise rows open                |
| clkgen    | no        | no     | listed in `signoff/pending`                                           |
| fbswitch  | no        | no     | listed in `signoff/pending`                                           |
| rcdd_dac  | no        | no     | listed in `signoff/pending`                                           |
| quantizer | no        | no     | listed in `signoff/pending`                                           |

The zcd is drawn and clean in drc and lvs, and its guard ring passes the ring check, but it does not yet hold its timing on the extracted netlist. In `signoff run signoff/rcdd_dac.toml` of 2026-12-23 the drawn zcd starts its pulse after the Z step at tt and ff but ends it late at every corner (112.1 %, 113.2 % and 87.9 % against ±1.0 %), with two pulses at ss. Its storage does not settle within the 1.15 ns of STORE once the 471 fF of wiring is on it, and its auto-zeroed slicers leave the storage far from their trip points. Its offset and noise rows miss on the schematic as well. The figures, the attempts and the second calculations are in `doc/zcd.rst`, and every open row is in `signoff/pending`. The zcd is 12 262 µm², about ten times the 1 200 µm² of section 5.5 of the plan, because every MiM array carries a full ring of dummy units and every device sits in its own tap ring. Because the drawn zcd ends its pulse late, the locked rows charge_error, pulse_end_beta and jitter_charge_error already fail on the cells that are built.

The seven primitives of the library are checked in `signoff/primitives.toml` at two parameter points each. The characterisation rows of the switches, the cascode mirror, the delay cell and the offset and balance rows of the input pairs are met at tt, ss and ff. The quantizer pair misses its three tail drop rows (the drop from VDD to its common source is below the 0.5 V that the cascode tail needs), so that run ends in SIGNOFF OPEN with the rows in `signoff/pending`. The figures are in `doc/primitives.rst`.

Every open item of the specification is a row of `signoff/pending`, which CI prints.

The operating point comes from `make sizing` of 2026-12-22. T_d is 3.595 ns and R_d C_d is 5.188 ns at tt, with one R_d unit of 5225.9 ohm (W 1.41 um, L 3.505 um) and 16 C_d units of 62.050 fF, both from ngspice runs of one unit with the kit models. ngspice applies no tc1 or tc2 to the res_xhigh_po body, so the simulated R_d is flat over temperature and R_d C_d at ss is 1.323 of tt. The sizing script prints the model-intended factor beside it. The rc row, the width of Z above VREF2 against eq. (1), is +0.38 % at tt, +0.64 % at ss and +0.07 % at ff in `signoff run signoff/rcdd_dac.toml` of 2026-12-22. Magic counts the junction of the S1D dummy on X twice in that extraction, and with the double count removed by `make tied` the figures are -0.20 %, +0.04 % and -0.47 %, which is what C_z is trimmed on. The conditions under which these figures hold, the attempts, the load on X by element and the crossing runs are in `doc/rc_core.rst`.

## 2. Tools

The project needs the following tools on the path.

| Tool      | Version                   | Used for                                           |
|-----------|---------------------------|----------------------------------------------------|
| Magic     | 8.3                       | layout generation, extraction                      |
| Netgen    | 1.5                       | LVS inside sign-off                                |
| ngspice   | 45                        | every testbench                                    |
| KLayout   | 0.30                      | DRC inside sign-off                                |
| tclsh     | 8.6 with tcltest          | sizing, bench drivers, tests                       |
| python3   | with docutils and klayout | the test of the review table, the guard ring check |
| patch     | any                       | fault patches, applied by signoff                  |
| signoff   | 1.6                       | the project's sign-off                             |

The sky130A PDK is read from `$PDK_ROOT` (default `/opt/pdk`). `signoff run signoff/NAME.toml` is the sign-off of a configuration, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## 3. Commands

`make` runs the sizing script, builds every layout into `build/` and runs the rc and zcd_delay testbenches at tt through `benches/sim_tt.tcl`, which prints the figures and each row as met or missed. A missed row is reported as a miss and `make` still exits 0, because the row stands in `signoff/pending`. A run that gives no figure, a layout script that fails in Magic and a sign-off error make it exit non-zero.

`make test` runs the project's own tests (`tclsh tests/all.tcl`), the guard ring check of every cell with a ring list (`make rings`), `signoff run` for every configuration (`signoff/primitives.toml` and `signoff/rcdd_dac.toml`) and `make tied`. Magic 8.3.629 writes the whole diffusion of a net onto one terminal of a transistor whose source and drain are both on that net (the S1D dummy of rc_core on X), so `make tied` (`benches/rc_tied.tcl`) removes that double count from a copy of the extracted rc_core of the last sign-off run, runs the rc testbench on it at tt, ss and ff, prints its figure beside the one of the sign-off run and fails when the corrected one is outside the rc row. The fault stands in `signoff/pending` as a `tool:` row. `.ci/run` installs what is missing, calls `make test`, prints `signoff/pending`, prints the verdict of each configuration on a line of its own and closes with the count of the project's own tests that passed and failed. A configuration that ends neither in PASS nor in OPEN, or a `make test` that fails, adds a failure to that count.

When the locked specification changes, the copy in the project is renewed by hand with `rsync -rl --exclude pending ../shared/lock/ .` and committed. CI never copies it, because `signoff run` compares the committed copy with the lock.

`tools/guardring_check GDS CELL LIST` is the project's own check of guard rings, which extraction cannot see. The list, one per cell in `layout/rings/CELL.rings`, holds one protected group a line as `GROUP RING NET DEVICES...`, where RING is `p` (p+ tap in the substrate) or `n` (n+ tap in n-well) and DEVICES are glob patterns on the instance names of the generator devices. A group passes when its gates lie inside a ring that is closed on tap, li1 and met1, joined by licon and mcon along every side as section 6.7 gives, and on the labelled net NET. An optional fourth argument names the rule table (default `lib/rules_sky130.tcl`). The check prints a line for each group and exits non-zero on a failed group or on any input it cannot read. The faults guard_ring_open and guard_ring_missing of `signoff/primitives.toml` cut and remove the ring of prim_cc_zcd and must be caught by it. The patches `tests/faults/zcd_guard_ring_open.patch` and `tests/faults/zcd_guard_ring_missing.patch` cut and remove the ring around the whole zcd cell in the same way.

The plan studies run outside CI with `tclsh benches/studies/run_studies.tcl` after `make sizing`. Two studies read the extracted rc_core of a sign-off run of rcdd_dac. `tclsh benches/studies/x_load.tcl --netlist FILE --header FILE --out DIR` splits the load on X and Z by element, and `tclsh benches/studies/rc_crossings.tcl` runs the rc testbench, with the tied-junction double count removed, at the two crossings of transistors against passives and at ss and ff with the extracted wiring scaled by the MiM factor of the corner.

## 4. Layout of the repository

The folders of the repository are listed in the following table.

| Folder            | Contents                                                   |
|-------------------|------------------------------------------------------------|
| `lib/`            | Magic Tcl primitives and the kit rule table                |
| `cells/`          | hand-written SPICE schematics                              |
| `layout/`         | Magic Tcl scripts that build each cell from primitives     |
| `sizing/`         | the sizing script                                          |
| `benches/`        | ngspice decks and tclsh drivers                            |
| `benches/studies/`| plan studies run outside CI                                |
| `signoff/`        | configurations, locked limits, the pending list            |
| `signoff/parts/`  | sign-off entries of the four newer primitives              |
| `tools/`          | the guard ring check                                       |
| `layout/rings/`   | protected device groups of each ringed cell                |
| `doc/`            | design review table and the rc_core and zcd reports        |
| `tests/`          | tcltest files                                              |
| `tests/cases/`    | test inputs written by the project                         |
| `tests/faults/`   | patches of the planted faults                              |
| `.ci/`            | the CI driver and its closing count                        |

## 5. CI time

The table gives the wall time of `.ci/run` on this machine (8 cores), run from a clean clone beside the shared folder with an empty HOME, once on all cores and once under `taskset -c 0,1`, each in a clone of its own. Both runs ended with `496 passed, 0 failed`, primitives OPEN and rcdd_dac OPEN. Under `taskset -c 0,1` the spec check of rcdd_dac took 2062 s of the 2377 s. It holds the 120 Monte Carlo runs of the zcd offset testbench, with two decks a run.

| machine | date | commit | time |
|---------|------|--------|------|
| this machine, all 8 cores | 2026-12-23 | 594bf94 | 829 s |
| this machine, taskset -c 0,1 | 2026-12-23 | 594bf94 | 2377 s |

## 6. Primitive procedures

The primitives are Tcl procedures that draw into the edit cell of Magic. Each is placed at X and Y in um, takes `-key value` options and returns a dict of terminals, each terminal held as `{layer LAYER box {x1 y1 x2 y2}}` in um next to a `bbox` of everything drawn. An unknown option is an error. Every length the primitives use comes from `lib/rules_sky130.tcl`, and the shared grid, paint and label helpers are in `lib/draw.tcl`.

### 6.1 resistor_array

`resistor_array X Y ?options?` draws a row of res_xhigh_po units with shorted dummy units at both ends and a p-tap ring around the row. The dummies are tied to the ring metal, so they share the substrate net. Its options are listed in the following table.

| Option     | Default | Meaning                                                |
|------------|---------|--------------------------------------------------------|
| `-w`       | 1.41    | xhigh_po width in um (0.35, 0.69, 1.41, 2.85 or 5.73)  |
| `-l`       | 2.0     | body length in um                                      |
| `-units`   | 1       | active units                                           |
| `-connect` | series  | `series` or `parallel`                                 |
| `-dummies` | 1       | dummy units on each side                               |
| `-space`   | 0.21    | gap between units in um, at least `xhrpoly.space`      |
| `-name`    | res     | instance prefix                                        |
| `-labels`  | empty   | terminal and net pairs (`{r0 R0 r1 R1 substrate VSS}`) |

A terminal that is left out of `-labels` is not labelled. The returned terminals are all on metal1 and are given in the following table, and the dict also holds the kit subcircuit of a unit as `model`.

| Terminal          | Shape                                                          |
|-------------------|----------------------------------------------------------------|
| `r0`              | bottom head of the first unit, or the bottom strap in parallel |
| `r1`              | head of the last unit, or the top strap in parallel            |
| `substrate`       | ring strip on the left side                                    |
| `substrate_right` | ring strip on the right side                                   |

In series the units are strapped head to head in turn, so `r1` is the top head for an odd unit count and the bottom head for an even count.

### 6.2 mim_array

`mim_array X Y ?options?` draws rows by cols cap_mim_m3_1 units inside a ring of dummy units. Every bottom plate (met3) joins one met3 frame, and the dummy top plates are tied to that frame, so the dummies drop out of LVS. The top plates are joined on met4 and leave the array through a column gap, the first net of the map at the bottom edge and the second at the top. A map of one net can leave at the top with `-exit top`. `mim_array::preview X Y ?options?` returns the plan of the array for the same options without drawing it, so that a layout can place the array by its exits first. Its options are listed in the following table.

| Option    | Default   | Meaning                                                      |
|-----------|-----------|--------------------------------------------------------------|
| `-w`      | 5.42      | capm width of a unit in um                                   |
| `-l`      | 5.42      | capm length of a unit in um                                  |
| `-rows`   | 1         | unit rows                                                    |
| `-cols`   | 1         | unit columns                                                 |
| `-map`    | all `top` | rows of net names, bottom row first                          |
| `-gap_x`  | 1.8       | capm to capm gap between columns in um                       |
| `-gap_y`  | 1.6       | capm to capm gap between rows in um                          |
| `-frame`  | 1.0       | met3 frame width in um                                       |
| `-cover`  | 0         | capm contact width in percent, 0 for the narrowest contact   |
| `-bus`    | 0.6       | met4 bus width in um                                         |
| `-exit`   | bottom    | side of the exit of a single net, `bottom` or `top`          |
| `-name`   | cap       | instance prefix                                              |
| `-labels` | empty     | map net or `bottom` and label pairs (`{TOP TOP bottom BOT}`) |

The map can hold at most two nets, and in every column the first net must lie below the second. The column gap must be at least 1.72 um to clear the via3 strip that the generator draws beside each unit, and the row gap at least 0.88 um plus the bus width. The returned terminals are given in the following table.

| Terminal | Layer  | Shape                                                          |
|----------|--------|----------------------------------------------------------------|
| `tops`   | metal4 | dict of map net to its exit at the array edge, with its `side` |
| `bottom` | metal3 | left side of the frame, full height                            |
| `frame`  | metal3 | the four frame boxes (bottom, top, left, right)                |
| `nets`   |        | top-plate nets, bottom exit first                              |

### 6.3 switch_draw

`switch_draw NAME X Y ?options?` draws an NMOS, a PMOS or both as a transmission gate with the NMOS on the left. X is the left edge of the wells and Y their bottom edge, or with `-align centre` the centre line of the diffusion. Each device is one generator instance (NAME_n, NAME_p) with shared diffusion between its fingers and its own tap ring, a p-tap for the NMOS and an n-tap in the n-well for the PMOS. Its options are listed in the following table.

| Option   | Default | Meaning                                                |
|----------|---------|--------------------------------------------------------|
| `-nmos`  | none    | NMOS as `{w W l L nf N}`                               |
| `-pmos`  | none    | PMOS as `{w W l L nf N}`                               |
| `-gap`   | 0.0     | extra space between the wells of the two devices in um |
| `-align` | bottom  | `bottom` or `centre`                                   |

At least one device must be given. Finger widths must be at least 0.72 um so that both strap rows fit on the source and drain stripes. The returned terminals are given in the following table.

| Terminal | Layer  | Shape                                             |
|----------|--------|---------------------------------------------------|
| `a`      | metal2 | strap on the odd (inner) stripes of both devices  |
| `b`      | metal2 | strap on the even (outer) stripes of both devices |
| `gate_n` | metal1 | NMOS gate bar above the diffusion                 |
| `gate_p` | metal1 | PMOS gate bar above the diffusion                 |
| `vss`    | metal1 | right side of the NMOS p-tap ring                 |
| `vdd`    | metal1 | right side of the PMOS n-tap ring                 |

The terminals of an absent device are left out. With an even finger count `b` has one stripe more than `a`, so `a` is the side to give a sensitive node.

### 6.4 delay_cell_draw

`delay_cell_draw NAME X Y ?options?` draws an inverter that drives node OUT through a series res_xhigh_po resistor, with a MiM load from OUT to VSS. The PMOS and the NMOS are two `switch_draw` devices, the resistor is a `resistor_array` in series with one dummy at each end and the load is a one-row `mim_array` whose frame is VSS. X and Y are the lower left corner of the PMOS well. The defaults are the sizing script's delay cell, read from `build/sizing/params.tcl`, so that the drawn delay moves with R_d C_d. Its options are listed in the following table.

| Option     | Default (sizing key)  | Meaning                           |
|------------|-----------------------|-----------------------------------|
| `-wn`      | `cell_driver_wn_um`   | NMOS width in um                  |
| `-wp`      | `cell_driver_wp_um`   | PMOS width in um                  |
| `-l`       | `cell_l_um`           | gate length in um                 |
| `-r_units` | 1                     | resistor units in series          |
| `-r_w`     | `rd_unit_w_um`        | resistor unit width in um         |
| `-r_l`     | `rd_unit_l_um`        | resistor unit length in um        |
| `-c_units` | 1                     | MiM units in parallel             |
| `-c_w`     | `cd_unit_w_um`        | MiM unit width in um              |
| `-c_l`     | `cd_unit_l_um`        | MiM unit length in um             |

The returned terminals are `in` (metal2 gate run), `out` (metal3 wire to the MiM top plate), `vdd` (metal1, the PMOS tap ring) and `vss` (metal1 rail), with a `bbox` of the whole cell.

### 6.5 cc_pair_draw

`cc_pair_draw NAME X Y ?options?` draws two matched devices A and B of one type as one generator instance (NAME_abba) with its own tap ring. With four fingers a device the finger order is X AA X BB X BB X AA X, where each unit is two fingers around its drain and X is a shorted dummy, so every source stripe carries the current of one finger only. DA runs on a metal3 track above the row and DB on one below it, each inside a source track that every source stripe reaches, so that the wiring below the row is the mirror of the wiring above it with A and B exchanged and both drains have one riser length, one via count and the same crossings. Each gate has a metal2 track above and one below the row, joined at both ends, with GA joined on the left and GB on the right, so that both gates see the same track length and via count. The inner gate track is GA's above the row and GB's below it, next to the drain of the same device. X and Y are the lower left corner of the device. Its options are listed in the following table.

| Option     | Default | Meaning                                                          |
|------------|---------|------------------------------------------------------------------|
| `-type`    | pfet    | `pfet` or `nfet`                                                 |
| `-w`       | 1.0     | finger width in um, at least 0.50                                |
| `-l`       | 0.18    | gate length in um, at least 0.15                                 |
| `-fingers` | 4       | fingers of each device, a multiple of 4                          |
| `-pattern` | abba    | `abba` (the cross-quad is not drawn yet)                         |
| `-body`    | source  | `source` (PMOS well tied to S in li1) or `rail` (ring on metal1) |

An nfet pair needs `-body rail`. The returned terminals are `ga` and `gb` (metal2, the upper gate tracks), `da`, `db` and `s` (metal3, `s` the lower source track), `body` with `-body rail` (metal1, the right side of the ring), the generator's `instance` name and the `bbox`. A guard ring is drawn around the pair by the caller with `guard_ring_draw`.

### 6.6 cascode_mirror_draw

`cascode_mirror_draw NAME X Y ?options?` draws a low-voltage cascode mirror in two rows, the mirror devices in one row and their cascodes in the row above, every gate running the same way. The reference units sit in the middle of the output units (OOOOO RR OOOOO for a ratio of 5 with two reference units), and each row ends in a shorted dummy finger at both ends. The reference cascode's drain is the input and the mirror gates, and the cascode gates are a port of their own (`vcas`), biased from outside. A unit is an even number of fingers that share one drain. Its options are listed in the following table.

| Option        | Default | Meaning                                                   |
|---------------|---------|-----------------------------------------------------------|
| `-type`       | pfet    | `pfet` (rail VDD) or `nfet` (rail VSS)                    |
| `-w`, `-l`    | none    | finger width and length of the mirror devices in um       |
| `-ratio`      | 1       | output units for each reference unit                      |
| `-ref_units`  | 1       | reference units                                           |
| `-fingers`    | 2       | fingers of a unit, even                                   |
| `-cascode_w`  | `-w`    | finger width of the cascodes in um                        |
| `-cascode_l`  | `-l`    | finger length of the cascodes in um                       |

The output units must split evenly on both sides of the reference, so ratio times reference units must be even. The finger widths must hold three strap rows (mirror) and four (cascode), and both lengths must be at least 0.26 um. The returned terminals are `in`, `out`, `vcas` and `gate` on metal2 and the rail (`vdd` or `vss`) on metal1, with a `bbox`.

### 6.7 guard_ring_draw

`guard_ring_draw X1 Y1 X2 Y2 ?options?` draws a closed tap ring whose inner edge is the box X1 Y1 X2 Y2. The tap, li1 and met1 bands of the four sides overlap at the corners, and a licon strip and an mcon strip run along the middle of every side, so the ring is closed on all three layers. A p ring is p+ tap in the substrate. An n ring is n+ tap with an n-well band under it, or with `-well fill` an n-well over the whole box, which then also ties the body of PMOS devices inside. Its options are listed in the following table.

| Option   | Default | Meaning                                                   |
|----------|---------|-----------------------------------------------------------|
| `-type`  | p       | `p` (p+ tap to VSS) or `n` (n+ tap in n-well to VDD)      |
| `-width` | 0.40    | band width in um, at least 0.29 so that met1 holds mcon   |
| `-well`  | ring    | n ring only: `ring` (band under the ring) or `fill`       |

Nothing is placed inside the box, so the caller leaves the clearance to the devices it guards. The returned terminals `bottom`, `top`, `left` and `right` are the metal1 bands of the sides, and `bbox` includes the n-well. The ring cannot be seen by extraction, and `tools/guardring_check` checks it. The check takes shapes that meet at a corner point only as unconnected, and it requires licon and mcon along every side, with no stretch without a cut longer than the cut spacing (licon 0.17 um, mcon 0.19 um) except at the two ends of a side, where the stretch from the inner corner may be 0.31 um longer.
