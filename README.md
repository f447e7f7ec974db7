# Paltrim

Paltrim sizes, draws and proves one circuit: the fully differential, digitally programmable OTA of "A Field Programmable Analog Array for CMOS Continuous-Time OTA-C Filter Applications" (Section III). Its input is a cross-coupled PMOS quad with a floating bias Vb set by VCTRL, and its gain is set by two 5-bit cascoded programmable current mirrors with 1, 2, 4, 8 and 16 unit stages. The OTA serves the band-pass filter of a wake-up receiver, which is trimmed per die by the mirror code and VCTRL.

You give Paltrim a design file and a kit. It writes the SPICE netlist with Jinja2 and the layout with gdstk into `build/KIT/`, and `signoff` proves the result on SKY130 (1.8 V) and, later, SG13G2 (1.2 V).

This release draws the first central cell, the unit output stage of the programmable mirror, on SKY130. The sizer, the benches and the full OTA follow. The list of what is still open is `signoff/pending`.

## What you need

| Tool | Used for |
|---|---|
| Python 3.11 or later with numpy, scipy, gdstk, jinja2, spicelib and pytest | the tool itself and its tests; `make` installs the packages from `pyproject.toml` |
| a process kit under `$PDK_ROOT` (`sky130A`) | models, layer table and design rules |
| ngspice, Magic, Netgen and KLayout | the simulations and checks that `signoff` runs |
| `signoff` | the project's sign-off command, which the project needs and does not contain |

`signoff run` runs DRC, LVS, extraction and the specification's benches, and ends with one verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list, so the design is not finished.

## Getting started

On a fresh machine, from the project's root:

```
make            # installs the Python packages and builds every view into build/
make test       # builds, runs pytest, then signoff run on signoff/ota_sky130.toml
```

`make` writes `build/sky130/gds/unit_stage.gds` and `build/sky130/unit_stage.spice`, together with a 2 x 2 tile of the same cell (`unit_tile`) and a sampler of the layout primitives (`primitives`). `make test` fails when a test fails or when `signoff` ends in `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Commands

Each step reads the design file and the kit file, and writes into `build/KIT/`.

```
python -m paltrim netlist --kit sky130
python -m paltrim layout --kit sky130
```

| Step | Writes |
|---|---|
| `netlist` | `build/KIT/CELL.spice`, the schematics for LVS |
| `layout` | `build/KIT/gds/CELL.gds`, each read back to confirm its top cell and port labels |

The cells are `unit_stage`, `unit_tile` and `primitives`.

`--design FILE` reads another design file (the default is `designs/ota_KIT.toml`), and `--build DIR` writes into another folder. Every input is read and checked before anything is written, and a file is replaced only once its new version is complete, so a refused input leaves what was built before. An unknown kit, a missing or garbled kit or design file, and a device below a minimum rule of the kit are refused with a message and exit status 2.

## The unit output stage

The unit output stage is the mirror transistor M7a under its cascode M7b, both nfet_01v8. Sixty-two of them, with dummies around them, will form the common-centroid array of the two mirrors, so the cell also sets the array pitch.

| Port | Description |
|---|---|
| GATE | gate of M7a, the mirror node (a1 or a2) |
| CASC | gate of M7b, driven by the group switch or pulled to ground by the discharge switch |
| OUT | drain of M7b, the output line of its mirror |
| VSS | source of M7a, bulk and substrate ties |

The ports are labelled on met1 in the top cell. M7a sits at the bottom with its two outer source columns on the VSS rail and its middle drain column on the shared-node bus. M7b sits above it with its outer source columns on the same bus and its middle drain column on the OUT bus, so each unit adds only one drain column to its output line. The gate of M7a is contacted at the left and that of M7b at the right.

The VSS rails and their substrate ties are centred on the bottom and top edges of the cell's boundary and run its full width, so the cell abuts itself in x and in y with shared rails. A met1 strap on the right edge joins the two rails, because a row placed on the top rail would otherwise reach VSS only through the substrate. The cell `unit_tile` places 2 x 2 of them on the pitch, and `signoff` checks it like the cell itself.

The sizes come from `designs/ota_sky130.toml`:

| Device | W | L | Fingers |
|---|---|---|---|
| M7a | 4 um | 4 um | 2 |
| M7b | 4 um | 0.5 um | 2 |

The pitch (the cell's boundary) is 10.66 um x 6.75 um, and `signoff run` reports a drawn area (`unit_stage.area_um2`) of 80.1 um2.

## Characterising the unit stage

The bench `benches/sky130/unit_stage.sp` drives one unit stage from a cascoded diode made of another, with the unit current `iunit` into the diode and 0.9 V on CASC and OUT. It prints the mirror error at 0.9 V (`ratio_err_pct`), the output resistance from a 10 Hz small-signal point (`rout_mohm`, in MOhm) and the lowest output voltage that keeps the current within 1 % of its value at 0.9 V (`vout_min_v`). No row of the specification reads these figures, so `signoff run` does not run the bench. You run it on the extracted cell with

```
make characterise    # every corner, at 0.25 uA and 1 uA
make mismatch        # 300 mismatch samples at tt, at 0.25 uA and 1 uA
```

which call `signoff sim`. `make characterise` gave these figures, over the seven corners of the specification:

| Figure | 0.25 uA | 1 uA |
|---|---|---|
| `rout_mohm` | 5,030 to 5,920 | 1,100 to 1,540 |
| `vout_min_v` | 0.21 to 0.27 V | 0.19 to 0.24 V |
| `ratio_err_pct` | 0.027 to 0.041 | 0.023 to 0.025 |

The test `tests/test_unit_bench.py` runs the same deck in ngspice on the schematic at tt and measures it a second way. The output resistance from the small-signal point agreed with a DC difference over 0.85 V to 0.95 V within 0.1 % at both currents, and the current 20 mV below `vout_min_v` lies under 99 % of its mid value while 20 mV above it lies over.

`make mismatch` gave a standard deviation of the output current between the two unit stages of 2.9 % at 0.25 uA and 2.3 % at 1 uA. With an equal share from each stage, one unit spreads by 2.1 % and 1.6 %. The 15 to 16 code step exchanges 31 units, so keeping it within 0.5 LSB at 3.7 sigma allows 2.4 % for one unit. The mirror device was lengthened from 2 um to 4 um on this measurement, which at 0.25 uA had given 3.1 % for one unit. The unit current at the low Vctrl point is not known until the sizer exists.

## The design file

`designs/ota_KIT.toml` names its kit and holds the hand values of the design. Until the sizer sets them, every hand value is a table with the value and a one-line reason, and a value without a reason is refused:

```
[unit_stage.mirror_l]
value = 2.0
reason = "long channel for output resistance and matching at a unit current near 1 uA"
```

## The kit file

`paltrim/kits/KIT.toml` holds the supply, the model library and its corner sections, the device names, the GDS layer table and the design rules that the primitives use. Each rule gives its value in um and the title and section of the kit document that it comes from. No other file names a layer number or a device.

The layout primitives in `paltrim/layout/primitives.py` are plain functions of their parameters that return a gdstk cell: `mosfet` (nmos or pmos with W, L and fingers, shared diffusion, contacts up to met1 and a gate contact head), `tap` (substrate or n-well tie), `guard_ring` (a closed tap ring with contacts and met1) and `via_stack` (li1 up to met3). A request below a minimum rule of the kit file is refused with the rule's name and source. The cell `primitives` holds a pfet in an n-well guard ring and an nfet in a substrate guard ring with its drain lifted to met3 through a via stack, so that `signoff` proves every primitive in DRC, LVS and extraction before the OTA uses it.

## Sign-off and open items

`signoff/ota_sky130.toml` includes the locked specification `signoff/ota_sky130.limits.toml` and lists the cells with their GDS and schematic. The limits files are copies of the locked specification and are never edited here. To take in a new version of the specification, run `rsync -rl --exclude pending ../shared/lock/ .` from the project's root.

`signoff/pending` lists every open item on its own row, with its reason. Rows under `ota_sky130:` are items that `signoff` judges and that are not met yet. Rows under `paltrim:` are parts of the specification that `signoff` does not judge or that are not built yet, among them the stretch rows, the SG13G2 table, the planted faults and the later releases. CI prints the list at the end of every run, and no release is cut while it holds a row.

## Tests and CI

`make pytest` runs the unit tests in `tests/`. Inputs written for the tests are in `tests/cases/`. `.ci/run` installs what it uses, runs `make test` and prints the wall time of each step and the pending list. It passes with an empty `HOME`.

## Further documents

| Document | Contents |
|---|---|
| `docs/review.md` | each finding of the design review with the test or run that covers it |
| `docs/trim.md` | the trim study and the rules that the filter sections must follow |
| `doc/design_review.rst` | cases from the second review of the plan that held |
