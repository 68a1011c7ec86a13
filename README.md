# dinpulse-layoutkit

dinpulse-layoutkit is a library of parameterised Magic Tcl layout primitives for the SkyWater sky130 process. Its first proof is a return-to-zero feedback DAC for continuous-time delta-sigma modulators whose pulse width is set by an RC discharge and not by the clock. A capacitor C_d is charged to VREF1 in phase I, released through R_d at a fixed delay after the master clock edge, and a zero-crossing detector holds the feedback switches on until the sensed node falls through VREF2, so the pulse lasts R_d C_d ln(VREF1 / VREF2) whatever the clock jitter. The technique is the RC discharge detection of "A Fixed-Pulse Shape Feedback Technique with Reduced Clock-Jitter Sensitivity in Continuous-Time Sigma-Delta Modulators", section II. A StrongARM quantizer built from the same primitives follows the DAC.

## 1. Status

The following table lists the cells of the DAC and where each one stands.

| Cell       | Schematic | Layout | Sign-off                                     |
|------------|-----------|--------|----------------------------------------------|
| rc_core    | yes       | yes    | drc, lvs, pex pass; rc row not met (pending) |
| zcd        | no        | no     | listed in `signoff/pending`                  |
| clkgen     | no        | no     | listed in `signoff/pending`                  |
| fbswitch   | no        | no     | listed in `signoff/pending`                  |
| rcdd_dac   | no        | no     | listed in `signoff/pending`                  |
| quantizer  | no        | no     | listed in `signoff/pending`                  |

Every open item of the specification is a row of `signoff/pending`, which CI prints.

## 2. Tools

The project needs the following tools on the path.

| Tool      | Version                  | Used for                                      |
|-----------|--------------------------|-----------------------------------------------|
| Magic     | 8.3                      | layout generation, extraction                 |
| Netgen    | 1.5                      | LVS inside sign-off                           |
| ngspice   | 45                       | every testbench                               |
| KLayout   | 0.30                     | DRC inside sign-off                           |
| tclsh     | 8.6 with tcllib          | sizing, bench drivers, tests                  |
| signoff   | 1.6                      | the project's sign-off                        |

The sky130A PDK is read from `$PDK_ROOT` (default `/opt/pdk`). `signoff run signoff/NAME.toml` is the sign-off of a configuration, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## 3. Commands

`make` runs the sizing script, builds every layout into `build/` and runs the rc testbench at tt. `make test` runs the project's own tests (`tclsh tests/all.tcl`) and `signoff run` for every configuration (`signoff/primitives.toml` and `signoff/rcdd_dac.toml`). `.ci/run` installs what is missing, calls `make test`, prints `signoff/pending` and closes with the count of passed and failed items.

## 4. Layout of the repository

| Folder     | Contents                                                        |
|------------|-----------------------------------------------------------------|
| `lib/`     | Magic Tcl primitives and the kit rule table                     |
| `cells/`   | hand-written SPICE schematics                                   |
| `layout/`  | Magic Tcl scripts that build each cell from primitives          |
| `sizing/`  | the sizing script                                               |
| `benches/` | ngspice decks and tclsh drivers                                 |
| `signoff/` | configurations, locked limits, the pending list                 |
| `doc/`     | design review table                                             |
| `tests/`   | tcltest files, `cases/`, `fixtures/` and `faults/`              |

## 5. CI time

CI_TIME_TABLE
