# Paltrim

Paltrim sizes, draws and proves one circuit: the fully differential, digitally programmable OTA of "A Field Programmable Analog Array for CMOS Continuous-Time OTA-C Filter Applications" (Section III). Its input is a cross-coupled PMOS quad with a floating bias Vb set by VCTRL, and its gain is set by two 5-bit cascoded programmable current mirrors with 1, 2, 4, 8 and 16 unit stages. The OTA serves the band-pass filter of a wake-up receiver, which is trimmed per die by the mirror code and VCTRL.

You give Paltrim a design file and a kit. It writes the SPICE netlist with Jinja2 and the layout with gdstk into `build/KIT/`, and `signoff` proves the result on SKY130 (1.8 V) and, later, SG13G2 (1.2 V).

This release builds the device tables and mismatch data of both kits, sizes the OTA on both and writes its schematic, and measures the schematic with four benches (gm, linearity, ac and noise) at the seven corners of the specification and over 40 mismatch samples. Three more SKY130 benches run the OTA in its filter connection through code steps and power-ups and read its offset, with the extracted mirror array in place of its schematic. On SKY130 it also draws the unit output stage of the mirrors, with a tile of four, a sampler of the layout primitives and the mirror array, which holds both mirrors' units in common centroid inside a dummy ring and a guard ring, and `signoff` proves these cells in DRC, LVS and extraction. A structure check of the project's own proves the array's guard ring, dummies and group centroids. Every binding row holds on the SKY130 schematic, and every one but the DC gain on the SG13G2 schematic (see the table under Benches). No layout of the whole OTA is drawn yet, so no row is signed off; the filter rows that `signoff run` counts as met ran the extracted mirror array with the rest of the OTA as its schematic. `signoff/pending` lists every open item with its best figure and reason, among them the OTA layouts, the trim study and the later releases.

## What you need

| Tool | Used for |
|---|---|
| Python 3.11 or later with its `venv` module (Debian ships it as `python3-venv`) | the tool itself and its tests; `make install` puts numpy, scipy, gdstk, jinja2, spicelib, klayout, pytest and pytest-xdist from `pyproject.toml` into a virtual environment of the project's own |
| the process kits under `$PDK_ROOT` (`sky130A` and `ihp-sg13g2` with its compiled OSDI models) | models, layer table and design rules |
| ngspice | the device tables, the mismatch data and the tests |
| Magic, Netgen and KLayout | the checks that `signoff` runs |
| `signoff` | the project's sign-off command, which the project needs and does not contain |

`signoff run` runs DRC, LVS, extraction and the specification's benches, and ends with one verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list, so the design is not finished.

## Getting started

On a fresh machine, from the project's root:

```
make install    # a virtual environment in build/venv with the packages of pyproject.toml
make            # installs if needed, then builds every view into build/
make test       # builds, runs pytest, then signoff run on both kits side by side
```

`make install` creates `build/venv` from the first `python3` in your PATH, or from the interpreter that you name with `make PYTHON=/usr/bin/python3`, and installs the packages there from PyPI. It needs network access to PyPI and leaves the interpreter's own packages alone, so it works on a distribution's Python that refuses `pip install` outside a virtual environment (PEP 668). An interpreter older than 3.11 or without `venv` is refused with a message. Every later step of the Makefile, the scripts in `scripts/` and the fault builds of the sign-off configurations run `build/venv/bin/python`. To run a step by hand, activate the environment first (`. build/venv/bin/activate`) or call that Python. `make clean` removes the environment with the rest of `build/`. `.ci/run` installs the distribution's venv package for the interpreter where it is missing and says so in its log. KLayout's Python, which `signoff` uses, is not touched.

`make` writes the device tables and mismatch data of both kits (`build/KIT/tables.npz` and `build/KIT/mismatch.json`), sizes the OTA of each kit (`build/KIT/sizing.json`), writes its netlist and bench parameters (`build/KIT/ota.spice` and `build/KIT/bench.params`), then `build/sky130/gds/unit_stage.gds` and `build/sky130/unit_stage.spice`, together with a 2 x 2 tile of the same cell (`unit_tile`), a sampler of the layout primitives (`primitives`) and the mirror array (`mirror_array`). In the `.ci/run` of commit 912e9cc on two cores (`taskset -c 0,1`, empty `HOME`, the distribution's Python 3.13 first in PATH), with the 300-sample study of `make tuning-mismatch` running on four other cores at the same time, the install took 16 s, the tables 224 s, the sizing 48 s (SKY130) and 14 s (SG13G2), pytest 268 s and the two sign-offs side by side 799 s (SKY130) and 822 s (SG13G2), 1401 s in all. The same steps at commit a5dae91, with nothing else running, took 970 s. Times vary by 15 % or more between runs on this machine, the tables' included. `make test` runs `signoff run` on `signoff/ota_sky130.toml` and `signoff/ota_sg13g2.toml` at the same time, each with as many runs at once as the process may use cores but no more than one for each 2 GB of memory free at the start (`-j`), prints each one's wall time and log, and fails when a test fails or when either sign-off ends in `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Commands

Each step reads the kit file, the steps that draw also the design file, and each writes into `build/KIT/`. The commands below run in the activated environment (`. build/venv/bin/activate`).

```
python -m paltrim tables --kit ihp-sg13g2
python -m paltrim size --kit ihp-sg13g2
python -m paltrim netlist --kit sky130
python -m paltrim layout --kit sky130
python -m paltrim span --kit sky130
```

| Step | Reads | Writes |
|---|---|---|
| `tables` | kit file | `build/KIT/tables.npz` and `build/KIT/mismatch.json`, the device tables and mismatch data |
| `size` | design file, tables, mismatch data | `build/KIT/sizing.json`, every device, bias, Vctrl point, the headroom budget, the sigma of Vb with its parts, the predictions and the confirmation runs |
| `netlist` | sizing | `build/KIT/ota.spice` and `build/KIT/bench.params`, and on SKY130 `build/KIT/CELL.spice` of the drawn cells and `build/sky130/ota_with_array.spice`, the OTA with its mirror units as an instance of `mirror_array` |
| `layout` | sizing | `build/KIT/gds/CELL.gds`, each read back to confirm its top cell and port labels |
| `span` | design file, tables, mismatch data | a sizing of each target of a grid in `build/span/KIT/`, the span record `designs/span_KIT.json` and the report `doc/sizing_span_KIT.md` (see "Span of targets") |

The drawn cells are `unit_stage`, `unit_tile`, `primitives` and `mirror_array`, on SKY130 only until the SG13G2 layer table and rules are in its kit file. `python -m paltrim.layout.check --kit sky130 GDS` checks the structure of a mirror array (see "The mirror array"). The OTA has a schematic on both kits and no layout yet.

`python -m paltrim.tuning --kit sky130 --kit ihp-sg13g2` reads the runs of `signoff sim ... gm --samples 300` under `build/signoff/` and the sizings, and writes `doc/tuning_mismatch.md` (`make tuning-mismatch` runs both). A missing, short or garbled run log, or a missing run without mismatch, stops it with exit status 2.

`python -m paltrim.wiring --kit sky130` loads the OTA schematic's mirror nodes with the extracted mirror array's wiring, and `python -m paltrim.characterise` prints the array's extracted and schematic runs side by side (see "Characterising the mirror array").

`python -m paltrim.quadcheck CASE` takes the fixed quad of a case file in `tests/cases/quad/` with an ideal gate drive and a fixed tail, predicts K·Vb with the sizer's K function, compares it with an ngspice operating point, and exits 1 when the two differ by more than 15 %.

`--design FILE` reads another design file (the default is `designs/ota_KIT.toml`), `--build DIR` writes into another folder, and `--workers N` sets how many ngspice runs of the `tables` step go side by side (the default is the number of cores the process may use). Every input is read and checked before anything is written, and a file is replaced only once its new version is complete, so a refused input or a failed run leaves what was built before. The `tables` step writes both of its files only after every one of its runs has passed. An unknown kit, a missing or garbled kit or design file, a kit file without a section that the step needs, and a device below a minimum rule of the kit are refused with a message and exit status 2. Written files get the ordinary mode under your umask.

## Device tables

`python -m paltrim tables --kit KIT` sweeps every nmos and pmos of a grid of lengths and widths in one ngspice deck for each process and temperature point, and stores the operating-point quantities in `build/KIT/tables.npz`.

| Axis | SKY130 | SG13G2 |
|---|---|---|
| L (um) | 13 values from 0.15 to 8 | 13 values from 0.13 to 8 |
| W (um) | 0.42, 0.55, 1, 2, 3, 5, 8 | 0.15, 0.3, 0.6, 1.2, 2.4, 4.8, 8 |
| Vsb (V) | 0, 0.4, 0.8, 1.2 | 0, 0.25, 0.5, 0.8 |
| Vds (V) | 9 values from 0.05 to 1.8 | 9 values from 0.05 to 1.2 |
| Vgs (V) | 0 to 1.8 in 30 mV steps | 0 to 1.2 in 20 mV steps |
| points | tt at 0, 27 and 85 °C, ss and ff at 0 and 85 °C | the same |

The quantities are id, gm, gds, gmb, cgg, cgs, cgd and vth. A pmos is looked up with the same positive Vgs, Vds and Vsb as an nmos, because the pmos sits in the same deck with its nodes mirrored from the nmos ones through unity-gain sources. The capacitances include the overlap, which neither kit's models count in their own cgg, cgs and cgd, so cgg is the whole gate load. The SKY130 grid holds the edges of the kit's model bins, because the quantities bend there. The axes live in the `[tables]` section of the kit file, together with the sign convention of each kit's models.

`paltrim/lookup.py` reads the tables (`load_tables(path, kit)`) and interpolates anywhere inside the grid. It interpolates the logarithm of each quantity per width, in log L and in 1/W, and linearly along the three voltages. Besides the quantities themselves it gives gm/ID, ID/W (A/um), gm/gds and fT = gm/(2π cgg), and the inverse lookups `vgs_for_gm_id`, `density_for_gm_id` and `vgs_for_current` at a given L, W, Vds and Vsb. Every lookup names Vsb. A request outside the grid is refused with the axis and its range, and never extrapolated.

Near Vgs = 0 with the bulk reverse biased, leakage drives the current and gm or gmb can turn negative (the long SG13G2 pmos at Vsb = 0.8 V, for example). The tables keep those values with their sign, and a lookup that leans on one is refused. The inverse lookups search down from the top of the Vgs axis and take the crossing nearest strong inversion, so they never reach that region. Where gm/ID is not monotonic (the short SKY130 pfet dips near 0.65 V), that is the crossing they return.

`tests/test_tables.py` compares the tables with second measurements. Each device type at W and L between grid points (1.5/1.2 um on SKY130, 0.9/1.2 um on SG13G2, with Vsb above zero) is measured at its terminals: id from the drain source, gm, gds and gmb from the small-signal drain current at 1 MHz with the gate, the drain or the bulk driven, and cgg and cgd from the gate current. cgs and vth are the model's own values. The table agreed with these within 1.1 % in every quantity. gm agrees with the logarithmic difference of id along the table's own Vgs axis within 1.7 %. At every point of the specification and every Vsb, the largest gm/ID stays below 1/(n·UT) with n from the subthreshold slope of the same curve (n from 1.16 to 1.31), and the threshold of both device types rises with Vsb on both kits.

Two points are listed misses of that test, where the table is off by more than 2 %. The SKY130 pfet's gds changes about three times at the 4 um model bin edge, so at L = 4.7 um the table gives 31 % too little. The short SKY130 nfet's threshold bends between 0.25 and 0.35 um, so at 0.7/0.3 um id, gm, gmb and gds are off by 4 to 6 %. A design that uses such a device is confirmed by simulation, not by the table alone.

## Mismatch data

The same step writes `build/KIT/mismatch.json`: the sigma of ΔI/I (%) and of ΔVgs (mV) of single devices, for nmos and pmos, at each width and length of the `[mismatch]` section of the kit file and at gm/ID = 6, 14 and 24 /V, from strong inversion to the edge of weak inversion. The widths start at the kit's minimum, and the gate areas run from below 0.2 to 32 um². Each point holds 100 instances in a deck with the kit's own mismatch models, loaded as `signoff` loads them for its samples (the `_mm` sections on SKY130, the `_mismatch` sections on SG13G2), with a fixed seed for each deck. Each figure carries its sample count and its 95 % interval.

Each instance gets its bias current and gate voltage at the point's gm/ID from the tables, at Vds = 0.9 V on SKY130 and 0.6 V on SG13G2. A first operating point forces the current with the gate following the drain, which gives the spread of Vgs. A second ties every gate to the nominal Vgs and clamps every drain, which gives the spread of the current. A deck fails when its held instances do not carry their bias current within 5 % or hold their gates more than 5 mV, plus four standard errors, from the table's Vgs. `MismatchData.sigma` in `paltrim/lookup.py` interpolates sigma times sqrt(W·L) in log W, log L and gm/ID.

`tests/test_mismatch.py` holds the second measurements. At gm/ID = 14, for both device types and every width, sigma times sqrt(W·L) at L = 1 um and 4 um agree within their intervals on both kits. At every point the current spread agrees within 4.7 % with the one that the Vgs spread predicts, sqrt(exp((gm/ID·σVgs)²) − 1), which is gm/ID·σVgs for a small spread. A 4/4 um SKY130 nfet at 0.25 uA gave 2.04 % over 300 samples, so 2.89 % for a pair, against the 2.9 % that the unit stage's `make mismatch` gave for the 1/2 um unit of an earlier sizing. Area alone does not predict the spread: at gm/ID = 14 a 0.42/8 um SKY130 nfet shows 2.97 mV against 2.00 mV for a 2/1.68 um one.

## The simulation runner

Every simulation of the tool goes through `paltrim/spice.py`. A run has its own folder `build/KIT/runs/NAME/` with its deck, its log, its raw file and a `.spiceinit` holding the kit's start-up lines (`set ngbehavior=hsa` on SKY130, the OSDI models on SG13G2). The deck loads the kit's model libraries at the run's process, fixes the seed and starts its control block with `set num_threads=1`. After each analysis the runner writes the plot to the raw file, which it reads back with spicelib.

A run fails with an error that names the deck and the reason, never with a zero, when ngspice exits with a non-zero status, when the raw file lacks a vector that the caller asked for or holds one that is not finite, when a plot is not the one that its analysis leaves, or when the log shows a singular matrix, failed gmin or source stepping, a fallback to a transient operating point or an error line. ngspice exits with status 0 after a transient operating point, so the log is read after every run. The decks in `tests/cases/spice/` provoke each of these messages.

## The OTA

The OTA is the fully differential programmable transconductor of "A Field Programmable Analog Array for CMOS Continuous-Time OTA-C Filter Applications" (Section III), drawn only from the kit's nmos, pmos and MIM devices. `python -m paltrim netlist` writes it as the subcircuit `ota` in `build/KIT/ota.spice`.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |
| INP, INN | input | differential input, common mode at VCM |
| OUTP, OUTN | output | differential output current |
| VCM | input | common-mode reference of the outputs and of the Vctrl steering |
| VCTRL | input | analog gm control |
| IBIAS | input | reference current sunk from the cell |
| B0 to B4 | input | mirror code, B4 selects the 16-stage group, high is VDD |

The cross-coupled PMOS quad M1 to M4 sits in its own n-well, tied to its common source, and is fed by a tail that is a fixed share of IBIAS. On SKY130 a tail clamp keeps that current flowing when a high input common mode lifts the quad's common source toward VDD: a copy of the tail device feeds a PMOS diode that takes 0.8 of its current (`clamp_share`), so that the diode's source sits where the tail device would keep 0.8 of its current, and a bypass pair, the diode copied for the tail, joins the tail node to both mirror inputs alike once the node gets there. Its gates are driven by four NMOS level shifters, two on each input, which put the gates about one gate-source voltage below VCM. The shifters of M1 and M2 carry an extra current that VCTRL steers against VCM, so their gate-source voltage exceeds that of the M3 and M4 shifters by Vb, and the quad sees the inputs offset by the floating bias Vb without an absolute VCTRL setting any current. Each quad drain feeds a mirror input of N unit devices in a flipped-voltage-follower loop (the buffer device M5c and its source M5d), which holds the quad drain near 0.25 V and drives the mirror node a1 or a2 at low impedance. The buffer devices take their gate from a copy of the units' cascode bias, not from vcasc itself, because switching a group on charges its cascode-gate line from vcasc. A MIM capacitor Cc sits on each mirror node. Each mirror has 31 unit stages (M7a under the cascode M7b) in groups of 1, 2, 4, 8 and 16, switched on their cascode gates, with a discharge switch to VSS on each group line and inverters for the complements of B0 to B4. The units of each group share a second, wider cascode to the output, whose gate line is switched off with the group and whose source a PMOS pulls up to VDD while the group is off. The off second cascode then stands with its gate about 0.6 V below the output, and the off units' leakage comes from VDD, not from the output. With only its gate switched, each off second cascode leaked about 10 nA into its output at ff_hot on SG13G2, at −78 mV from gate to source, and the DC gain there was 16.8 dB (the sign-off at commit d3c5d9c); with the pull-up it is 27.6 dB (`signoff sim signoff/ota_sg13g2.toml ac --schematic` at commit 27276d1). The shifters of M1 and M2 also carry a fixed floor current, a share of their own sink's from the NMOS reference, so that Vb at the low Vctrl point is set by a current ratio, which only n·UT moves between corners, and not by the steering pair's tail current, which grows exponentially with temperature. Off copies of the steered and floor sinks load the M3 and M4 gates as those sinks load M1 and M2. At the low Vctrl point gm is a small difference of the M1 and M3 paths, so unequal gate loads there had set the gm bandwidth near 13 MHz. Each output has its own PMOS sources in the same groups of 1, 2, 4, 8 and 16 units, each group under a PMOS cascode that is switched with the group's bit, so that the sources carry the code's current at every code. Replica unit stages on both mirror nodes (two on each on SKY130, one on SG13G2) feed a PMOS diode whose gate biases the main device of every source group, so that the sources follow the unit current over corners and Vctrl. A copy of the buffers' share of the replicas' current, from the PMOS reference, feeds the same node, so that the diode carries the quad's share alone. The rest of each group, 0.15 of it on SKY130 and a tenth on SG13G2, is a trim device on the CMFB node. On SKY130 each trim carries at least 0.6 of a unit's current (`trim_least_units`), so that the CMFB holds that much in hand at codes 1 and 2: the one- and two-unit groups' trims carry 0.6 and 0.3 of their group, each drawn as two parts of 0.3 of a unit's current (`trim_part_units`), the two-unit group's trim at 0.15. One device at 0.6 spread more, and parts of 0.15 put enough gate area on the CMFB node to cost 16 degrees of its phase margin; the shorter parts conduct more below their cascodes, so the least DC gain, at code 1, is 42.9 dB (ss_cold, `signoff run` at commit dba4b77). `tests/test_sources.py` holds the share and part rules just past their limits and reads each trim's share in an operating point of the built netlist at code 31 and tt (0.590 against 0.6 in the one-unit group). The CMFB compares OUTP and OUTN with VCM in two NMOS pairs on PMOS diode loads, and the VCM side's diode drives the trim devices. On SKY130 the output side of each pair is the wider and takes 0.65 of its tail with both outputs at VCM (`cmfb_sense_share`), and an NMOS sink from the reference on the trim gates makes the VCM side's load up to the current that it carries with equal pairs, so that the load and the pole of the trim gates stay as they are with equal pairs, while the pairs' transconductance at their operating point, and so the loop gain, falls by about a tenth. Outputs apart at the rails steer each pair wholly to one side, and the VCM side's load then carries 1.3 times its current at rest, which the loop reads as a low common mode. On SG13G2 the pairs are equal. Because the trim share of every active group moves together, the loop's range and loop gain follow the code, while its crossover stays below the trim node's pole.

A device wider than the widest part of the tables (8 µm on both kits) is drawn as equal parts in parallel, and the kit file says how the netlist gives them (`parallel` in `[devices]`). On SKY130 it is one instance with ngspice's multiplier and the models' own `mult`, `m=N mult=N`: the MOS subcircuits of the SKY130 models divide their threshold mismatch by sqrt(l·w·mult), so the instance draws the mismatch of its whole area. `test_spice.py::test_multiplied_device_is_its_parts` checks both: the instance carries the current of four repeated parts within 1e-9, and at one seed its mismatch moves its current by 0.4997 times as much as that of one part. The SKY130 OTA thus has 234 instances in place of 467, and one gm bench run at tt took 4.3 s of CPU against 11.7 s with every part repeated (`ngspice -b` of the same deck on one core), with every figure at the seven corners within 1e-4 of the repeated netlist's (`signoff sim signoff/ota_sky130.toml gm lin ac noise --schematic --samples 0` on both). The 40 mismatch samples draw other values, and the offset of Vb that they show, read from gm at code 16 at the low and nominal Vctrl points, has a sigma of 3.41 mV against 3.33 mV with the parts repeated. The SG13G2 subcircuits also take a multiplier, but they draw the width and length mismatch once for all copies, so a multiplied SG13G2 device would vary more than the parts that it stands for. On SG13G2 each part stays an instance of its own. No subcircuit of the project carries a multiplier, because ngspice can drop one silently: the unit stages are repeated instances.

gm is defined as half the difference of the two output currents over Vid, gm = K·Vb·A·a, with K = ½·µCox·W/L of the quad, A = code/N and a the level shifters' gain (equations 3 to 5 of the paper).

### Sizing

`python -m paltrim size --kit KIT` reads the design file and the tables and writes `build/KIT/sizing.json`. In order, it:

1. sets every bias current from IBIAS and the design's ratios, and the mirror copies from the reference widths;
2. sizes the unit output stage: of the sizes on the mismatch data's widths, the one with the least gate capacitance whose current sigma at the unit current keeps 3.7 σ of the 15 to 16 code step within 0.5 LSB, whose drain voltage leaves the buffer device room at ss_cold and ff_hot, and which keeps the mirror node's pole estimate (N·gm of the input units over the table gate capacitance of 31 + N units, at tt) at 16 MHz or more;
3. solves the level shifters and the steering pair at the nominal Vctrl point with the body effect from the tables' Vsb axis, and sizes the quad for the target gm with the one K function, whose µCox comes from the slope of the table's gm between the gate voltages of M1 and M3. The quad is first counted in parts of the chosen width (`quad_width`) at its current density; a target that needs less than 0.9 of a part takes more input units N, since the quad's gm at code 16 is divided by N, and a larger count is drawn as whole parts of 0.9 to 1.02 chosen widths. Up to four such unit counts are tried in turn, the fewest first, and the first refusal is reported. A quad of more than one chosen part scales the level shifters, their sinks and the steering devices with its gate area, in quarter steps, so that the quad gate nodes keep their pole; the tail is `tail_per_quad_gm` times the quad's gm, the target times N/16;
4. sizes the cascode biases, each on a triode foot under a replica of its cascode, the buffers and the PMOS output sources, solving each group's main and trim devices and the CMFB loads on the tables at the replica diode's gate, because current per width changes with the width, and biasing the PMOS cascodes with their body effect;
5. predicts the sigma of Vb at each Vctrl point from the mismatch data at the drawn sizes (the quad pairs, the level shifters, their sinks and the steering copies), and picks the low Vctrl point as the highest one at which the code-16 tuning ratio holds at ss_cold and ff_hot, both without an offset (at the design's target) and as (Vb_high ± 3.7σ)/(Vb_low ± 3.7σ) ≥ 4 in the lower of the two signs; it stops with exit status 2 where Vb there is under five sigma at tt, ss_cold or ff_hot, naming the corner and sigma, and the high point is a fixed offset above VCM (see "Tuning range under mismatch"); it also estimates the pole of each quad gate node at the low point at ss_cold and ff_hot, the shifter's gm over the quad device's gate capacitance, and stops where one is below 40 MHz, twice the gm bandwidth row, since larger quad devices load those nodes;
6. checks the headroom budget at ss_cold and ff_hot at both Vctrl ends, term by term, and stops with exit status 2 naming the worst term when one has a negative margin;
7. predicts gm at codes 1, 16 and 31 at the three Vctrl points, the input noise at 500 kHz from equation 7 of the paper (Section III-D), the code-31 supply current, and the DC gain at each Vctrl point as twice gm over the conductance of one output (the cascoded units and their share of the PMOS sources, which both carry the code's current, so the gain hardly moves with the code);
8. runs 100 instances of the unit at its drawn size and current, and takes the next unit when they spread more than the step allows, then runs one operating point of the whole OTA at code 16 and the nominal Vctrl point and writes its deviations from the prediction.

| Budget term | Available | Needed |
|---|---|---|
| tail | VDD minus the quad's common source with 75 mV on the input | saturation voltage of the tail |
| quad strong inversion | overdrive of M3 with 75 mV on the input | the design's strong-inversion margin |
| quad drain | gate of M1 plus its threshold, minus the units' drain voltage | 0 |
| level shifters | gate of M1 with 75 mV off the input | saturation voltage of the shifter's sink |
| mirror input | units' drain voltage | saturation voltage of the unit |
| buffer | unit gate-source voltage minus its drain voltage | half the buffer device's saturation voltage |
| output cascode | the second cascode's source voltage minus the units' drain voltage | saturation voltage of the cascode |
| top cascode | VCM minus the swing minus the second cascode's source voltage | saturation voltage of the second cascode |
| output sources | VDD minus VCM minus the swing | saturation voltages of a PMOS source and its cascode at the unit current |

Saturation voltages are estimated as 2/(gm/ID) from the tables. The budget closed with at least 1.0 mV of margin on SKY130 in the sizing of commit 49df167 (tail, ss_cold, low Vctrl point) and 0.9 mV on SG13G2 in that of commit 912e9cc (buffer, ff_hot, low Vctrl point).

| Sizing, SKY130 at commit 49df167 and SG13G2 at 912e9cc | SKY130 | SG13G2 |
|---|---|---|
| VCM | 0.9 V | 0.6 V |
| Vctrl low, nominal, high | 0.68, 0.9, 1.1 V | 0.38, 0.6, 0.8 V |
| tail | 16 µA | 10 µA |
| steered current at most, floor | 8 µA, 0.6 µA | 5 µA, 0.35 µA |
| level shifters | 18/3 µm in parts of 6 µm | 6/2 µm |
| quad W/L | 2 x 2.249/4.5 µm | 1.88/3 µm |
| input units N | 6 | 6 |
| unit M7a, M7b | 1/2.41 µm, 1/2 µm, 2 fingers each | 1/2.52 µm, 1/1 µm, 2 fingers each |
| second cascode of each group | 4/1 µm for each unit | 4/1 µm for each unit |
| units' drain voltage, second cascode's source | 0.274 V, 0.533 V | 0.207 V, 0.368 V |
| PMOS source unit, trim share | 4.78/4 µm, 0.15 | 8/8 µm, a tenth |
| replica units on each mirror node | 2 | 1 |
| tail clamp: share kept, diode and bypass pair | 0.8, 3.2/2 µm and 2 x 25.6/2 µm in parts of 3.2 µm | none |
| CMFB pairs: sense share, output and VCM sides, sink on the trim gates | 0.65, 3.55/2 and 2/2 µm, 9.6/4 µm | 0.5, 2/2 µm on both sides, none |
| unit current at the low Vctrl point | 1.47 µA | 0.99 µA |
| unit sigma, 100 instances | 3.13 % (3.43 % allowed) | 3.41 % (3.43 % allowed) |
| mirror-node load, 31 + N gates | 0.52 pF | 0.65 pF |
| predicted gm at code 16, nominal Vctrl | 3.20 µS | 3.20 µS |
| predicted code-31 supply current | 164 µA | 108 µA |
| predicted input noise of the quad at 500 kHz | 397 nV/√Hz | 330 nV/√Hz |
| estimated DC gain at the low, nominal and high Vctrl points | 55.6, 67.0, 70.5 dB | 35.1, 48.1, 51.9 dB |

The tail does not follow Vb, so at the low Vctrl point gm falls about five times while the output current stays, and the DC gain falls with it. The second cascode of each group carries the gain there: the sizer's estimate moved from 34 dB to 54 dB on SKY130 with it (at three input units), and at six an open-loop run at code 16 and the low point gives 53.9 dB against the estimate's 55.6 dB (`tests/test_sizer.py::test_dc_gain_estimate_against_open_loop`). A tail that follows Vb in part was tried in the sizer and gained only 1.5 dB, because the quad's strong-inversion term fixes most of the tail at the low point as well. Equation 7 covers the quad alone, and the noise bench measures about five times more (see below), most of it from the mirror input units, so the noise prediction is a listed miss of `tests/test_sizer.py`. The sizer's mirror-node pole, N·gm of the input units over the table gate capacitance of 31 + N units, reads 28.2 MHz (SKY130) and 19.7 MHz (SG13G2) against 50.1 and 42.2 MHz measured at the high Vctrl point at tt, a listed miss of `test_mirror_pole_against_gm_bandwidth`.

The sizer is the package `paltrim/sizer/`, one module for each part of the circuit, each reading its own choices:

| Module | Sizes or works out |
|---|---|
| `bias.py` | reference diodes and their copies (tail, shifter sinks, floor, buffer sources, CMFB tail), the steering pair, switches and inverters |
| `quad.py` | M1 to M4, their level shifters, the input units and quad parts for a target, and the quad gate nodes' pole |
| `mirror.py` | the unit stage, its cascodes with their bias replicas, the second cascodes, the buffer device, and the mirror node's pole |
| `sources.py` | the PMOS output sources with their trims and cascodes, the CMFB loads and pairs, and the PMOS cascode bias |
| `vctrl.py` | the Vctrl points and the record of the offset of Vb |
| `budget.py` | the headroom budget's rows |
| `prediction.py` | gm at the nine points, the noise of equation 7, the supply current and the DC gain |
| `confirm.py` | the unit's mismatch run and the confirmation operating point |
| `sizing_file.py` | writing `sizing.json`, and the check of every field that a later step reads |
| `target.py` | the target's text, the span record and the form of a refusal |
| `__init__.py` | the order of the parts, the gm range, and the record |

`sizing.json` is checked where the netlist, layout and study steps read it: every field that they use for its type, sign and bounds (VCM within the supply, the Vctrl points rising), every device for its type and its width being its parts times its part width, the unit stage against the unit's devices, and the predictions and start voltages. A field that fails stops the step with exit status 2, the field's path, the problem and the command that writes the file again, and the netlist written before stays. The cases are in `tests/cases/sizing/`.

### Span of targets

`python -m paltrim span --kit KIT` sizes the design file's choices at a grid of targets gm_c16, the file's own target times 2^(k/2) for k from -8 to 8 (17 points over a factor of 256), each sized and confirmed as `python -m paltrim size` does, in its own build folder under `build/span/KIT/`. It then bisects each end of the span three times on the log scale, to a step of 2^(1/16), 4.4 %. The span is the run of sized targets around the file's own. It writes the span record `designs/span_KIT.json` (the choices' fingerprint, the commit, the span and the first refused target at each end with its term) and the generated report `doc/sizing_span_KIT.md`, which gives for each target the predicted gm at the nine points, the supply current at code 31, the least margin of every headroom term, the gate area and the confirmation point's error, or the refusing term. With `--design FILE` it writes both into `build/span/KIT/` instead. With `--bench` it also runs the gm bench at tt on the schematic of the least, a middle and the greatest target of the span under `signoff sim`, on the kit's sign-off configuration with `-D build=...` and `-D decks=...` naming the target's build folder and a deck there that includes its bench parameters, and adds pred_c1, pred_c16 and pred_c31 to the report. `make span` runs it with `--bench` on both kits; it is not part of CI.

| Span of the design file's choices (`python -m paltrim span --bench`, SKY130 at commit dba4b77, SG13G2 at 2025724) | SKY130 | SG13G2 |
|---|---|---|
| gm_c16 | 1.6 to 34.7 uS, 21.7 times | 1.9 to 12.3 uS, 6.4 times |
| refused below, term | 1.53 µS, 'mirror pole' | 1.82 µS, 'mirror pole' |
| refused above, term | 36.2 µS, 'unit_mirror' | 12.8 µS, 'unit_mirror' |
| input units, quad parts over the span | 11 to 6, 2 to 22 parts | 19 to 6, 2 to 4 parts |
| supply current at code 31 over the span | 109 to 1555 µA | 107 to 355 µA |
| gm bench at tt, pred_c1, pred_c16 and pred_c31 at the least, middle and greatest target | 6.00, 6.54 and 7.66 % (each row alike) | 2.21, 2.45 and 5.38 % at worst of the three rows |
| confirmation point's gm at code 16, over the span | −2.3 to −3.8 % | −2.0 to −3.4 % |

Below the span the mirror node's pole sets the limit on both kits, and on SKY130 also the one-unit group's main source, which carries 0.4 of a unit beside its trim and falls under the kit's least width at 1.13 and 1.35 µS (term 'source_main_0'). The unit current follows the target (`tail_per_quad_gm` times gm_c16 over 32, and the buffer's share), while the unit's gate area is set by its matching, which needs more area as gm/ID rises at low currents, so the pole of N·gm over (31 + N) unit gates falls with the target; more input units raise it only towards the unit's own gm over its gate capacitance. Above the span the unit's current outgrows the mismatch data's sizes: no unit of those sizes, up to 4 µm wide, holds 3.43 % of current sigma, in the tables or in its mismatch run, with room for its cascode under VCM less the swing, 0.5 V on SG13G2's 1.2 V supply against 0.8 V on SKY130. On SG13G2 the span is under the factor of 10 that the span work asked for; the pending list holds it as `paltrim:ota_sg13g2:sizing_span`. The figures are read from `doc/sizing_span_sky130.md` and `doc/sizing_span_ihp-sg13g2.md`.

A target that the sizer refuses stops `python -m paltrim size` with exit status 2 and one message that names the target, the limiting term, and the span of the design file's choices as the span record gives it, or says that the record is missing or of other choices. Every inner solver names the device or term that it was sizing in the same form (`term 'source_main_0': no width between ...`).

### Benches

Each kit has short decks in `benches/KIT/` that include `build/KIT/bench.params` and a body in `benches/common/`. The parameters are VCM, IBIAS, the Vctrl points, the nine predicted gm values, a `.nodeset` line and the switch `dc_restarts`. The gm and lin benches hold the outputs at VCM with sources. The ac and noise benches load each output with 1 pF to ground and close the CMFB loop.

A bench visits the codes and Vctrl points as states of one voltage source, which the bench's own behavioural sources decode into B0 to B4 and VCTRL. The lin bench visits codes 1, 16 and 31 at each Vctrl point. In the gm and ac benches the codes come in Gray order (n XOR ⌊n/2⌋ for n = 1 to 31), and the three Vctrl points forward at odd n and backward at even n (state 3(n − 1) + j is point j or 2 − j, with 0, 1, 2 for low, nominal and high), so that each step of a sweep switches one group or moves Vctrl by one point. Every operating point starts from the sizer's confirmation point at tt, code 16 and the nominal Vctrl point, which `python -m paltrim size` records for 23 bias and signal nets of the OTA and `python -m paltrim netlist` writes as the `.nodeset` line on the instance `Xdut`. From there ngspice's direct Newton iteration converges in about 25 to 45 steps, where an operating point from zero fell back to gmin stepping every time. Every bench solves its points to reltol 1e-5, with ngspice's abstol of 1e-12 A. At ngspice's default reltol an operating point started near its solution stops once each step is below 1e-3 of the node voltage. That left the quad's gates a few tenths of a millivolt off, a few per cent of Vb at the low Vctrl point, and moved the linearity figure by 0.1 point. A tighter abstol makes ngspice's gmin stepping fail more often: at 1e-13 A it failed at a code change on SG13G2 mismatch sample 3 in the `.ci/run` at 0dca1a2, and the transient operating point that ngspice fell back to put that sample's DNL at 0.21 LSB, against 0.035 LSB from `.ac` points. `signoff` notes such a fallback in its report ("converged only by ngspice's transient fallback") and does not fail the run.

On SG13G2 the gm, lin and ac benches sweep the state in one DC sweep, so that each point starts from the one before. The gm bench steps Vid to −5 mV and +5 mV at each state and takes gm from the difference of the output currents, and the ac bench steps it to −20 µV and +20 µV and takes the gain from the difference of the output voltages. Where a code change defeats the Newton step, ngspice falls back to an operating point from the start. In binary order that happened 36 times over the 47 runs of the SG13G2 gm bench (7 corners and 40 samples) in the sign-off of the `.ci/run` at 6f974c0, and in Gray order 25 times, in `signoff sim signoff/ota_sg13g2.toml gm --schematic --samples 40` on the same netlist. Binary order also read the DNL of samples 3 and 38 2.3e-3 and 3.1e-3 LSB off `.ac` points from the sizer's point, and Gray order within 2e-5 LSB of them.

The SKY130 kit runs ngspice in HSPICE compatibility (`set ngbehavior=hsa`, from the kit's own start-up file and from `signoff`), in which a DC sweep solves every point from scratch. `bench.params` sets `dc_restarts` to 1 where the kit's start-up names `hs`, and the benches then take other routes. The gm bench takes one `.ac` point at 1 kHz for each state, each started from the sizer's point. The lin bench steps Vid through a slow transient for each case, 33 steps of 10 mV from −160 mV to +160 mV, each held for 0.9 s after a 0.1 s ramp, and reads the current at the end of each step, so each point starts from the one before. The cell settles in microseconds, and the deviation matched a DC sweep solved to reltol 1e-6 within 2e-5 of its value. The same steps gave gm within 5e-6 of the `.ac` points at tt, but read the 16-unit group 0.18 % high at ss_cold, where `.ac` points from the start and from scratch agreed within 1e-7, so gm stays on `.ac` points. The deviation is a ratio of two gm values of one code, in which that error cancels, and it matched the earlier bench at every corner within 1e-4 of its value. The compatibility mode stays, because without it the SKY130 models gave other figures at the ss and ff corners and other mismatch samples.

One run of each bench at tt on one core took these CPU times in `scripts/bench_benches 962c986 --core 5 --repeat-parts`, which runs the bench files of commit 962c986 on the same sizing with every part of a wide device repeated, and the current bench files on the current netlist, in one session:

| Kit | Bench | Before (s) | After (s) | Ratio |
|---|---|---|---|---|
| SKY130 | gm | 27.5 | 5.9 | 4.7 |
| SKY130 | lin | 73.5 | 6.4 | 11.6 |
| SKY130 | ac | 49.4 | 8.4 | 5.9 |
| SKY130 | noise | 2.0 | 1.2 | 1.7 |
| SG13G2 | gm | 46.3 | 6.6 | 7.0 |
| SG13G2 | lin | 7.7 | 5.0 | 1.5 |
| SG13G2 | ac | 131.4 | 12.0 | 10.9 |
| SG13G2 | noise | 4.0 | 1.7 | 2.3 |

The eight runs took 341.8 s before and 47.2 s after, 7.2 times less. On SKY130 most of the gain after the bench changes came from the multiplied parts: the SKY130 gm bench spent 1938 Newton iterations either way, and ngspice's `rusage` of one run at tt gave 3.4 ms of matrix load for each with 467 instances and 1.2 ms with 234. The SKY130 figures agree to the digits printed, except the DNL at tt, 1.7925e-5 against 1.7936e-5 LSB; on SG13G2 the DNL at tt read 4.7e-4 against 3.3e-4 LSB, from gm that differ by a few 1e-5 between the DC sweep and `.ac` points, and the linearity 0.862 % against 0.905 %, because the bench of 962c986 solved its sweep to ngspice's default reltol.

On SKY130 the ac bench reads its gains from one `.ac` point at 10 mHz for each state. On SG13G2 the `.ac` points at tt_cold fell back to gmin stepping at every state, from the sizer's point and from a start at every net of the solution alike, and the state sweep does not; its gains were within 0.003 dB of the `.ac` points at every corner (the largest, at ss_cold).

| Bench | Figures |
|---|---|
| `gm.sp` | gm of all 31 codes at the three Vctrl points, from the currents at Vid = ±5 mV in the state sweep (SG13G2) or from a 1 kHz `.ac` point (SKY130): `ratio_31_1`, `nonmonotonic_steps`, `dnl_lsb`, `tune_ratio_c16`, `pred_err_c1_pct`, `pred_err_c16_pct`, `pred_err_c31_pct` |
| `lin.sp` | a DC sweep of Vid over ±160 mV in 10 mV steps inside each of codes 1, 16 and 31 at the three Vctrl points, gm by central differences up to ±150 mV: `gm_dev_pct` |
| `ac.sp` | the differential DC gain of all 31 codes, from ±20 µV in the state sweep (SG13G2) or from a 10 mHz `.ac` point (SKY130) (`gain_min_db`); at codes 1, 16 and 31 the CMFB loop gain T = H/(1 − H), with H the output common mode over an AC source on VCM, and its phase at the unity crossing (`cmfb_pm_deg`); at code 31 the −3 dB frequency of gm with the outputs shorted to VCM by 1 mΩ (`gm_bw_c31_mhz`); the supply current at code 31 and the high Vctrl point (`idd_c31_ua`); every figure the worst over the three Vctrl points |
| `noise.sp` | the input-referred noise density at 500 kHz, code 16 and the nominal Vctrl point, from `.noise` on the differential output (`vn_500k_nv`) |

The inputs of the ac bench sit on their own source at the VCM voltage, so that the AC on VCM reaches the outputs only through the CMFB. The CMFB pairs' finite common-mode rejection makes H exceed 1 by about 1 % at low frequency on SKY130, where T is above 100, so H/(1 − H) is read only near its crossing, where that error is of the same 1 %. The phase there is taken within one turn, so a loop of the wrong sign reads a negative margin. `tests/test_bench_measures.py` runs all four bodies on a behavioural stand-in whose figures have closed forms, the gm and ac bodies through both of their ways of reading gm and the gain, with a case just past each limit, the worst code and Vctrl point in both orders, and missing or garbled inputs that must fail. `tests/test_benches.py::test_gm_against_scratch` (SKY130) holds the gm bench at tt to `.ac` points at ngspice's defaults within 1e-4 at codes 1, 15, 16 and 31 and every Vctrl point, solved from scratch, as the bench read gm before, and `tests/test_bench_starts.py::test_sg13g2_bench_against_ac_points` (SG13G2) at codes 1, 15, 16 and 31 and every Vctrl point, solved from the start point and from scratch. From the start point those `.ac` points stop 2.6e-4 off the bench at the high Vctrl point, a listed miss, while the ones from scratch agree within 4e-6. `tests/test_benches.py::test_lin_against_tight_sweep` holds the SKY130 lin bench's deviation at code 16 and the nominal point to a DC sweep solved to reltol 1e-6, and `tests/test_ac_second.py::test_gains_against_scratch` (SKY130, within 1e-3 dB) holds the gain of every code at the Vctrl point of the least gain to `.ac` points solved from scratch, and `tests/test_bench_starts.py::test_sg13g2_gains_against_ac_points` (SG13G2, within 5e-3 dB) the gain at codes 1, 15, 16 and 31 and every Vctrl point to `.ac` points solved from the start point and from scratch. `tests/test_ac_second.py` checks each ac figure against a second measurement on the SKY130 schematic at tt: the gain against gm times an output resistance from a DC step, the gm bandwidth against the rise time of a Vid step, the phase margin against the overshoot of a VCM step and against a true loop break in a test-only variant, and the supply current against the sum of the device currents. The loop break reads more margin than the bench, because VCM also drives the Vctrl steering pair: up to 2° before the Vb offset repair, and 4.4° at code 31, the low Vctrl point and tt since (69.9° against 65.5°), past the 3° that the test allows, so `test_cmfb_margin_against_loop_break` is a listed miss.

`make bench-starts`, which is not part of CI, runs the SG13G2 checks of `tests/test_bench_starts.py` at all 31 codes and the three Vctrl points, 93 states of each bench from the start point and from scratch, and the SKY130 `test_gm_against_scratch` at all 31 codes (`build/venv/bin/python -m pytest tests/test_bench_starts.py tests/test_benches.py::test_gm_against_scratch --all-codes -n 2 --dist loadgroup -rA`). It prints each state's gm or gain from the bench and from its `.ac` point, and fails where they differ by more than the tests allow (1e-4 of gm, 5e-3 dB of gain). pytest holds only codes 1, 15, 16 and 31, the ends of the range and the two codes either side of the step that switches every group. `taskset -c 4,5 make bench-starts` at commit e00bc95 with the change passed in 529 s, with pytest on two other cores for the first 215 s. The largest difference in gm was 4.0e-6 from the start point and 4.9e-6 from scratch (code 14, low Vctrl point), and in gain 1.42e-3 and 1.43e-3 dB (code 28, low Vctrl point).

On the schematic, `signoff run` measured, SKY130 at commit dba4b77 and SG13G2 at commit cfa2968 (its netlist has not changed since), worst over the seven corners (the pred rows at tt, the mismatch rows over 40 samples at tt); the filter rows run the schematic with the extracted mirror array:

| Row | Limit | SKY130 | SG13G2 |
|---|---|---|---|
| gm_monotonic | at most 0 | 0 | 0 |
| gm_ratio | at least 28 | 31.00 (ff_cold) | 31.01 (ss_hot) |
| gm_dnl | at most 0.5 LSB | 2.4e-4 LSB (ss_cold) | 1.1e-3 LSB (ff_hot) |
| gm_dnl_mismatch | at most 0.5 LSB | 0.142 LSB (sample 4) | 0.245 LSB (sample 16) |
| vctrl_range | at least 4 | 4.96 (ss_hot) | 5.43 (tt_hot) |
| gm_linearity | at most 5 % | 2.25 % (ss_cold) | 2.18 % (ss_hot) |
| dc_gain | at least 40 dB | 42.9 dB (ss_cold) | 27.4 dB (ff_hot), unmet |
| gm_bandwidth | at least 20 MHz | 45.3 MHz (ss_hot) | 27.2 MHz (ff_hot) |
| cmfb_phase_margin | at least 45° | 50.3° (ss_cold) | 70.2° (ff_cold) |
| pred_c1, pred_c16, pred_c31 | at most 15 % | 6.57 % | 5.94 % |
| supply_current (stretch) | at most 60 µA | 171.6 µA (ff_hot) | 115.8 µA (ff_hot) |
| input_noise (stretch) | printed | 1923 nV/√Hz (tt) | 1181 nV/√Hz (tt) |
| filter_code_step, filter_code_step_low, filter_code_step_high (project rows, extracted mirror array) | at most 25 mV | 9.6 mV (ss_cold) | not built |
| filter_power_up, filter_low_start (project rows, extracted mirror array) | at most 25 mV | 12.2 and 11.0 mV (ss_cold) | not built |
| filter_power_up_mismatch (project row, extracted mirror array) | at most 20 mV | 0.26 mV (sample 1) | not built |
| filter_power_up_mismatch_cm (project row, extracted mirror array) | at most 25 mV | 49.7 mV (sample 33), unmet on 8 of 40 samples | not built |
| filter_power_up_mismatch_rails (project row, extracted mirror array) | at most 240 mV | 147 mV (sample 33) | not built |
| filter_power_up_mismatch_c31, _c31_rails (project rows, extracted mirror array) | at most 20 and 240 mV | 0.03 mV (sample 12), 126 mV (sample 33) | not built |
| filter_power_up_mismatch_c1, _c1_rails (project rows, extracted mirror array) | at most 20 and 240 mV | 6.0 mV (sample 11), and 595 mV (sample 3), unmet on 4 of 40 samples | not built |
| filter_power_up_mismatch_low, _low_rails (project rows, extracted mirror array) | at most 20 and 240 mV | 11.2 mV (sample 2), and 649 mV (sample 33), unmet on 15 of 40 samples | not built |
| filter_offset_mismatch, _c1, _c31, _low (project stretch rows, extracted mirror array) | printed | sigma 94, 220, 73 and 355 mV | not built |

Against the sign-offs of commit a5dae91, before the Vb offset repair, the rows moved as follows. SKY130: vctrl_range from 4.53 to 5.39, because the low point is now chosen for the ratio with a 3.7-sigma offset; gm_bandwidth from 23.3 to 29.1 MHz; dc_gain from 48.7 to 49.7 dB; gm_linearity from 1.33 % to 2.61 %, now at ss_cold, where the lower VCM leaves the shifter sinks less room; the CMFB margin from 65.3° to 63.2°. SG13G2: gm_bandwidth from 44.0 to 27.1 MHz, with the larger shifters and Vb; gm_linearity from 1.83 % to 2.18 %; the mismatch DNL from 0.180 to 0.214 LSB; the unmet DC gain from 27.6 to 27.4 dB at ff_hot, although the sizer's Vb at the low point there rose from 16.7 to 22.2 mV.

### The filter connection

In the filter every OTA input is driven by another OTA's output, so the input common mode follows the output common mode. Above VCM the inputs raise the quad's common source toward VDD, and the tail device has little drop to spare: at ss_cold, code 31 and the low Vctrl point the quad's current starts to fall at about 1.0 V of input common mode (a DC sweep of the common mode on the design of commit b8e7519). Without a clamp the mirror nodes then fall at once, while the PMOS sources' bias follows only through the replica diode and the 13 pF of source gates on it, so the units lose their current before the sources do and the outputs run up to the rail. On the way down the sources lag again, and the outputs fall to VSS. A code step or a power-up that carries the common mode up there can leave it in that rail-to-rail relaxation.

On SKY130 the tail clamp (see "The OTA") keeps the tail current flowing into both mirror inputs when the common source nears VDD, so that the mirror nodes, the units and the sources' bias hold, and the CMFB alone moves the common mode. With its inputs and outputs held together at code 31 and the low Vctrl point, the OTA pushes current into its outputs below VCM and pulls it out above, at every level from 0.1 to 1.75 V, and the tail device keeps at least 0.813 of its current at VCM at tt and 0.802 at ss_cold, where without the bypass pair it keeps 0.001 (`test_tail_clamp_holds_the_common_mode` and `test_without_the_bypass_the_tail_starves` at commit 49df167). At a share of 0.8 the clamp already takes part of the tail current at ss_cold with both inputs 75 mV above VCM, where the tail device keeps 142.3 mV of drop against the 111.7 mV of the sizer's budget term, which leaves the clamp out (a listed miss of `test_headroom_terms_at_ss_cold`). On a copy without the bypass pair the same operating point keeps 112.5 mV, and `test_tail_term_without_the_clamp` holds the term there. The clamp's diode and bypass pair are drawn at half the bias length, because their capacitance on the tail node lets a fast rise of the inputs starve the quad while the tail current charges it: at the bias length, with a share of 0.9, the code step at the low Vctrl point still oscillated at ff_cold. The PMOS source diode carries the replicas' current less a copy of the buffers' share, so that the sources follow the quad's share. The buffers take their gate from their own copy of the cascode bias, because a group's cascode line draws charge when it switches on, which would otherwise move a1 and a2. The trims carry 0.15 of each source group on the fast CMFB node, and at least 0.6 of a unit's current, and two replica units on each mirror node feed the source diode.

Two benches of the sign-off configuration connect the OTA as a biquad's damping element, each output driving the opposite input through 1 kΩ, with 1 pF from each output to ground, IBIAS sunk by an NMOS mirror and the code bits driven by the kit's `sky130_fd_sc_hd__buf_2` cells. A third bench reads the offset of the same OTA with its outputs held at VCM. All three run `ota_with_array` from `build/sky130/ota_with_array.spice`, the OTA's schematic with its mirror units, switches and inverters as one instance of `mirror_array`, so that `signoff run` simulates the array's extraction there (and the unit stage's in the replicas) and the rest of the OTA from its schematic. `signoff` notes these decks among those with kit devices that are in no layout. `signoff sim ... --schematic` runs the same decks on the array's schematic. `test_netlist.py::test_ota_with_array_is_the_ota` holds `ota_with_array`, with the array's subcircuit written out in place of its instance, to the `ota` subcircuit line for line.

| Bench | Conditions | Figures, in mV |
|---|---|---|
| `filter.sp` | one section a run, every corner: the code stepped from 1 to 31 at 10 µs at the nominal Vctrl point, at the low one with `low = 1` or at the high one with `high = 1`; a 100 ns supply ramp at code 31 with `ramp = 1`; or a start at code 31 with both outputs held at VSS in the operating point with `vss = 1` | the largest distance of the output common mode from VCM over the last 20 µs of 100 µs (`cm_error_mv`) |
| `filter_mismatch.sp` | one section at code 16 and the nominal Vctrl point unless a row sets `code` or `low = 1` (the low Vctrl point), with VDD, VCM, VCTRL and the code bits rising together from 0 over 100 µs, 40 fixed-seed samples at tt | the swing of the output common mode over the last 20 µs of 130 µs (`cm_swing_mv`), its largest distance from VCM there (`cm_error_mv`), and the largest distance of either output from VCM there (`out_distance_mv`) |
| `offset.sp` | the OTA alone at the same points, its inputs at VCM ± Vid/2 and its outputs held at VCM, on the same 40 samples | the input at which the output current is zero, from Vid = 0 and 10 mV (`offset_mv`) |

The rows `filter_code_step`, `filter_code_step_low`, `filter_code_step_high`, `filter_power_up` and `filter_low_start` hold the figure of `filter.sp` at 25 mV, each at its own point (`at` in the row: none, `low = 1`, `high = 1`, `ramp = 1` and `vss = 1`). For the low start a switch from each output to VSS holds it there in the operating point and opens at 0.5 ns, since the kit's models do not load in a deck with a `.if` around an `.ic`. The deck stops without a figure for a setting other than 0 or 1, for both Vctrl points or for both starts. At ss_cold each run takes 0.69 GB and 9.6 to 12.4 s of CPU (the five run one after another on one core under `/usr/bin/time`, on the extracted array of commit 2c861d1's build); a circuit of all five sections took 3.35 GB and 122.7 s there, because ngspice takes each section through every time step of the others. `filter_power_up_mismatch` holds the swing at 20 mV, `filter_power_up_mismatch_cm` the distance at 25 mV, and `filter_power_up_mismatch_rails` the farther output's distance at 240 mV. 240 mV below VCM is just above 0.657 V, where the lower output's second NMOS cascode leaves saturation at ss_cold in the sizer's budget. `filter_offset_mismatch` prints the offset's sigma over the samples. The rows with the suffixes `_c1`, `_c31` and `_low` hold the swing and the farther output's distance to the same limits, and print the offset's sigma, at code 1 and code 31 at the nominal Vctrl point and at code 16 at the low point (`at` in the row). The mismatch and offset decks stop without a figure for a code outside 1 to 31 or between two codes, or a `low` other than 0 or 1. The oscillation moves the common mode by 0.8 V or more. In `signoff run` at commit dba4b77 every row of `filter.sp` holds at every corner: the code steps at the three Vctrl points 9.63 mV at worst, the power-up 12.23 mV and the low start 11.04 mV, all at ss_cold, and 4.27 mV or less at the other corners. The ss_cold figures are a slow creep toward the operating point. In trials of commit 2727d9e, with three input units, the common-mode sweep put that point about 4 mV from VCM, and while the outputs recovered, the cascode-gate lines of the groups that had switched on were lifted to about 1.46 V, above vcasc (1.11 V), and drained back only through their group switch, whose NMOS is below threshold at that voltage; this was not measured again with six. So a die without mismatch comes back from a code step at every Vctrl point and from a power-up without oscillating, at every corner.

#### Under mismatch

The power-up of `filter_mismatch.sp` runs on 40 fixed-seed samples at tt at code 16 and the nominal Vctrl point and, through the rows' `at`, at codes 1 and 31 at the nominal point and at code 16 at the low point, and `offset.sp` reads each sample's offset at the same points. A die counts as at rest with both outputs within 240 mV of VCM and the common mode's swing within 20 mV (`signoff run` at commit dba4b77, on the extracted mirror array):

| Point | Dies at rest | Farther output, worst | Offset sigma | Offsets at rest, largest; failing, least |
|---|---|---|---|---|
| code 16, nominal Vctrl | 40 of 40 | 147 mV (sample 33) | 94 mV | 203 mV; none fail |
| code 31, nominal | 40 | 126 mV (sample 33) | 73 mV | 178 mV; none fail |
| code 1, nominal | 36 | 595 mV (sample 3) | 220 mV | 258 mV; 316 mV |
| code 16, low | 25 | 649 mV (sample 33) | 355 mV | 342 mV; 287 mV |

At code 16 the common-mode distance row misses on 8 samples, 49.7 mV at worst (sample 33). Four of them have offsets of 129 to 203 mV and rest above VCM, because the CMFB's wider sense side reads part of the outputs' difference as common mode; the other four have offsets under 94 mV and rest 26 to 33 mV off VCM, the CMFB's static error under mismatch. At commit 9378a6c, on the 31 dies that came to rest within 240 mV of VCM, the offset bench read minus the rest value of OUTP − OUTN of the same sample within 7.7 mV (trial copies of both decks of that run).

The offset's parts scale differently with the point. The input units and the quad pass their current error through the mirror ratio, so they count at any code through the quad's gm alone, while the error of the code's own group and its PMOS sources grows as the square root of the code and gm as the code. With three input units against the groups, 100 mV of the offset's 127 mV sigma at code 16 came from the mirror gain, 35 mV from the quad's current imbalance, 30 mV from the trim devices and 18 mV from the main sources (a DC deck on the schematic at commit 9378a6c, seeds 1 to 40). Six input units cut the input units' share by the square root of two, and took the sigma at code 16, code 31, code 1 and the low point from 127, 117, 245 and 556 mV to 94, 73, 206 and 355 mV (the same rows on the design of commit c5a5d37 and on that of 49df167). At code 1 the one-unit group and its source set most of what is left, and the trims' 0.6 of a unit in two short parts add to it: the sigma there is 220 mV, against 206 mV with trims at 0.15 (`signoff run` at commits dba4b77 and 49df167); the unit is drawn as two fingers of 0.5 µm, which by the kit's models spread about 1.2 times as much as the schematic's one device 1 µm wide (a scratch DC deck of 300 samples at 1.5 µA and tt, not committed: 3.44 % against 2.88 %). At the low Vctrl point gm is about four times smaller than at the nominal one while the currents are not, so every part grows about four times.

A die's input range ends about 0.2 V below VCM. The level shifters put the quad's gates about 0.67 V below their input, and at VCM the gates sit only 0.23 V above VSS, which the tail's headroom at ss_cold sets. Below about 0.7 V of input the shifters of that side cut off, both of its gates fall to VSS, and Vb between them is gone, so the quad's output current folds back: with the outputs held at VCM at tt without mismatch it fell from its peak of 1.20 µA at ±0.45 V of Vid to 0.19 µA at 0.8 V and 0.017 µA at 1.0 V (commit 9378a6c, three input units). A die has a rest point in the filter connection only while its offset stays inside that range, and a power-up can carry a die out of it whatever its offset: while VDD is below about 1.5 V the quad's tail has little drop, but the mirrors and sources already run, and the outputs rise from VSS with no gm to hold them together. The die then rests with one output in its NMOS stack's triode region and the other near the top of its range, and each CMFB pair is steered wholly to one side. The wider sense side makes the loop read that as a low common mode and lift both outputs until the low one is back in its inputs' range (see "The OTA"). At code 1 the trims that lift it carry 0.6 of a unit's current (see "The OTA"), and every die comes to rest within the window; each that rests more than 240 mV from VCM has an offset past the range.

At the low Vctrl point every die off the rails has an offset of 287 mV or more, where the range ends (dies rest with up to 342 mV), and at code 1 the four have offsets of 316 to 626 mV (dies rest with up to 258 mV). For every die of 40 to rest, the largest offset, about 2.3 sigma, has to stay inside the range, which asks for a sigma of about 125 mV at the low point, against 355 mV, and of about 115 mV at code 1, against 220 mV. More input units do not reach it, since the groups and their sources keep their shares (twelve gave 267 mV against 295 mV for six on the schematic), and units of four times the area gave 182 mV while the gm bandwidth fell to 9.9 MHz at ss_hot, against the row's 20 MHz (trials in the message of commit 49df167). So the rows `filter_power_up_mismatch_low_rails` and `filter_power_up_mismatch_c1_rails` stay unmet on the pending list, out of reach: every die that misses has an offset past the range.

A die of this design cannot be expected to work in a closed loop at every code and Vctrl point. The table counts the dies of the 40 samples at rest, as above, and gives the offset's sigma on the same samples: the nominal column and code 16 at the low point from the sign-off rows, the other points from `signoff sim` of trial copies of both decks with the high Vctrl point added as a parameter (commit dba4b77 at codes 1 and 31; code 16 at the high point at commit 49df167, whose circuit differs only in the one- and two-unit groups' trims, which are off at code 16).

| Code | Low Vctrl point | Nominal | High |
|---|---|---|---|
| 1 | 5 of 40, sigma 904 mV | 36, 220 mV | 38, 148 mV |
| 16 | 25, 355 mV | 40, 94 mV | 40, 64 mV |
| 31 | 33, 277 mV | 40, 73 mV | 40, 50 mV |

At codes 16 and 31 every die works at the nominal and high Vctrl points. At code 1 four do not at the nominal point and two at the high one, and at the low Vctrl point fewer work the lower the code, down to 5 of 40 at code 1, where the offset's sigma is about three times the range (8 of 40 with the trims at 0.15, sigma 830 mV). No die cycles from rail to rail. With three input units and a clamp share of 0.7 the same counts were 3, 29 and 32 at code 1, 16, 40 and 40 at code 16 and 19, 38 and 39 at code 31, with seven dies cycling at codes 1 and 31 (trial copies at commit d67a7d9).

`tests/test_filter_bench.py` runs the three decks at tt on behavioural stand-ins. In `tests/cases/benches/filter_standin.sp` the outputs sit at VCM plus an offset, a sine, a ramp, a share of VCTRL less VCM, a share of the code that the bits give and, apart, half of a split each. In `tests/cases/benches/offset_standin.sp` the output current is gm times Vid less an offset, with a current common to both outputs, and the offset takes the same shares of VCTRL less VCM and of the code. Every test but two also puts the behavioural buffer and NMOS of `tests/cases/benches/kit_standin.sp` in place of the kit's cells, so that it loads no kit model. The code step of `filter.sp` at the nominal point and code 10 at the low point of `filter_mismatch.sp` run the kit's own cells, so that their pins are read as the sign-off wires them; the offset deck holds the same devices in the same order. The tests check each figure against its closed form on either side of its limit, above and below VCM, with either output the farther one, that each point of `filter.sp` sets its own supply at the start, code before and after 10 µs, Vctrl point and hold of the outputs, and that a setting outside stops it, that each row's point reaches the code bits and VCTRL of both decks under mismatch, at codes 1, 10, 16 and 31, and that a point outside stops either deck, that the offset deck reads the offset at two gm values and in either sign and fails where the output current falls as Vid rises, that it keeps the filter deck's devices in order, and that a deck without its bench parameters prints no figure. `test_tail_clamp_holds_the_common_mode` sweeps the built SKY130 OTA's common mode as above at tt and ss_cold, with the tail device's drain read through a 0 V source in a copy of the netlist. It fails where the current does not restore beyond 50 mV either side of VCM, or where the tail device keeps less than the clamp share, less 0.05, of its current at VCM. The bypass settles a little off the diode that it copies, at another drain voltage. `test_without_the_bypass_the_tail_starves` runs the same sweep at ss_cold on a copy without the bypass pair, a deliberate test bug, which the check finds, and `test_clamp_check_cases` holds the check to made-up sweeps just past each of its limits. `test_cmfb_reads_outputs_apart_as_low` holds the CMFB's reading of a latched die: with the outputs held 0.6 V either side of VCM at code 16, the VCM side's load must carry twice the sense share times its current at rest, within 10 %, at tt and ss_cold (1.290 and 1.312 against 1.3 at commit 49df167). `test_with_equal_pairs_the_cmfb_reads_no_error` runs it on a copy with equal pairs, a deliberate test bug, which reads 1.00, and `test_cmfb_check_cases` holds the check just inside and past its limits. `test_starved_tail_turns_the_sources_off` holds the sources' bias behind the clamp. On the same copy, with the inputs and outputs at 1.7 V at code 16 and tt, the tail node reaches VDD, and the OTA must pull its outputs down by at least 0.6 of the units' current, code/N of the buffer current on each output (3.79 µA against 5.33 µA at commit 49df167, where the sink of the CMFB's VCM side keeps the trims partly on).

## Tuning range under mismatch

Vb adds to the threshold mismatch of M1 and M3 (and M2 and M4) and to the offsets of the level shifters, their sinks and the steering copies, so on each die the whole tuning range moves by a common offset. The sizer predicts its sigma at each Vctrl point from the mismatch data at the drawn sizes and writes it with its parts into `sizing.json` (key `vb_offset`), and picks the low Vctrl point so that the code-16 tuning ratio holds with an offset of 3.7 sigma in either sign and Vb there stays five sigma above zero (see Sizing). In the sizing of commit 49df167 (SKY130) and of commit 912e9cc (SG13G2):

| At tt | SKY130 | SG13G2 |
|---|---|---|
| Vb at the low, nominal and high Vctrl points | 12.7, 49.3, 73.2 mV | 12.8, 55.9, 86.1 mV |
| predicted sigma of Vb at the low point | 1.51 mV | 1.57 mV |
| its parts: quad pairs, level shifters, shifter sinks, steered sinks, steering copies | 1.39, 0.49, 0.32, 0.01, 0.10 mV | 1.03, 1.04, 0.54, 0.03, 0.17 mV |
| Vb at the low point over sigma, least of tt, ss_cold and ff_hot | 7.34 (ss_cold) | 6.57 (ss_cold) |
| tuning ratio with a 3.7-sigma offset, least of ss_cold and ff_hot | 4.00 (ff_hot) | 4.05 (ff_hot) |

```
make tuning-mismatch    # the gm bench on 300 mismatch samples at tt on each kit's schematic, side by side
```

runs `signoff sim signoff/ota_KIT.toml gm --corner tt --schematic --samples 300` for both kits and writes `doc/tuning_mismatch.md` with `python -m paltrim.tuning`: the failed runs, the least, first-percentile and median tuning ratio, each sample below 4 or whose gm changes sign, and the sigma of Vb at the low point read from each sample's gm at code 16 with K·A from the run without mismatch, against the prediction. It is outside CI and took about 30 minutes on four cores beside a `.ci/run`. At commit 912e9cc no run failed, no sample fell below 4 (the least ratio 4.27 on SKY130 and 5.43 on SG13G2), and the measured sigma was 2.32 mV (SKY130) and 1.79 mV (SG13G2), 20 % and 14 % above the prediction, within the 25 % that the prediction must hold. Before the repair, at commit 3ab3018, the same reading of 300 samples gave five SKY130 ratios below 4 (the least 3.34).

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

The sizes come from `build/sky130/sizing.json`, which the sizer writes:

| Device | W | L | Fingers |
|---|---|---|---|
| M7a | 1 um | 2.41 um | 2 |
| M7b | 1 um | 2 um | 2 |

`signoff run` reports a drawn area (`unit_stage.area_um2`) of 33.5 um2 for this size, in the `.ci/run` of commit 912e9cc.

## The mirror array

The cell `mirror_array` holds the units of both programmable mirrors: the N input units and the 31 output units of G1 and of G2, each a unit stage as sized, M7a under M7b. The units sit in one array, G1 in the even columns and G2 in the odd ones, and every G2 unit is the point reflection of a G1 unit of the same group about the array's centre. A full ring of dummies of the unit's size surrounds them, with the gate, source and drain of both devices on VSS, so that every active unit sees the same neighbours, and a closed p-tap guard ring (tap, licon, li1, mcon and met1, on VSS) surrounds the dummies. Every VSS rail of the units runs out to the guard ring. Outside the ring, a row above the array holds G1's group devices and a row below it holds G2's: each group's switch and discharge switch on its cascode-gate line, its second cascode to the output with the switch and discharge switch of that cascode's gate and its pull-up, and, in G1's row, the five inverters for the complements of B0 to B4.

An input unit is drawn as a whole unit stage, so that it has the same neighbours as an output unit, but its upper device has its gate, source and drain joined on the mirror input (d1 or d2). That shorted device and the dummies are left out of the schematic, and `signoff`'s LVS drops them. The extracted netlist keeps them, so the benches of the extracted cell see their capacitance.

| Port | Description |
|---|---|
| a1, a2 | mirror nodes, the gates of every unit of G1 and G2 |
| d1, d2 | mirror inputs, the drains of the input units |
| OUTP, OUTN | outputs of G1 and G2, the drains of the groups' second cascodes |
| vcasc, vcasc_top | cascode bias of the units and of the second cascodes |
| B0 to B4 | mirror code, B4 switching the 16-unit group |
| VDD, VSS | supplies; VSS also ties the guard ring and the dummies |

### Placement

The one- and two-unit groups and the input units of G1 take the positions nearest the centre, and the groups of 4, 8 and 16 the rest, each moved unit by unit until its centroid is as near the centre as the positions allow. Every large group ends within 0.05 pitch of the centre and the joint centroid of each G1 and G2 pair on it, because of the point reflection. The column count must be even: with an odd count a G1 unit sits an even number of pitches from the centre column and a G2 unit an odd number, so the joint centroid of the two one-unit groups is at least half a pitch off.

Each mirror's columns lie half a pitch to one side of the centre, so its large groups can be centred only when some positions on its far side stay empty. Those positions hold dummies. The unit is 7.48 um wide and 3.75 um tall, so a near-square array has about twice as many rows as columns. For each even column count from 2 to 16 the layout step takes the fewest rows at which every large group reaches 0.05 pitch, and keeps the count whose array, dummy ring included, fits the smallest square.

| Active columns | Rows | Side of the square, ring included | Positions with the ring |
|---|---|---|---|
| 2 or 4 | none up to 42 and 25 rows | | |
| 6 | 15 | 63.75 um (chosen) | 136 |
| 8 | 10 | 74.8 um | 120 |
| 10 | 8 | 89.8 um | 120 |
| 12 to 16 | 7 to 5 | 104.7 to 134.6 um | 126 to 128 |

The SKY130 array has 6 x 15 active positions, with 68 units, 22 dummies among them and 46 in the ring, 59.84 x 63.75 um with the ring and 62.44 x 66.35 um with the guard ring. The whole cell, with both rows of group devices, their channels and rail bands, is 130.1 x 132.0 um, and `signoff` reports `mirror_array.area_um2` = 17173.

### Routing

Routing follows fixed layer directions: met1 inside the cells, met2 vertical, met3 horizontal and met4 vertical. Each active column carries met2 tracks over its units: the mirror gate over the units' gate contacts, and for each group in the column a cascode-gate track, reached from each unit's cascode gate by a short met3 strap, and an output track, which lands on the unit's output bus, and the input units' drain track. G1's cascode-gate and output tracks rise to met3 lines in a channel above the array, and G2's fall to a channel below it; a1 and d1 fall to the channel below and a2 and d2 rise to the one above. The group devices reach these lines with met4 stubs and their rail band with met2 stubs, and met2 lines on the left join the rails of the two bands.

a1 and a2 run as a matched pair: each is one track in each of its mirror's three columns and one line of the same length in its channel, and the two are point reflections of each other, apart from the track's place in its column. Their extracted wiring is 99.7 and 100.9 fF as summed capacitors. Each G1 output line and its G2 twin are drawn to the same length, as are OUTP and OUTN.

### Structure check

`python -m paltrim.layout.check --kit sky130 GDS` extracts the GDS with KLayout's Python module, using the kit file's layers, and reads the group table from `build/KIT/sizing.json` (`--sizing FILE` for another). It reports:

- the guard ring: a closed ring of tap that encloses every unit and dummy, with li1 and met1 closed over it, licon and mcon along every side with no run longer than 2 um without one, and the ring on VSS;
- for each ring position of the grid of unit positions, a dummy of the unit's size (M7a and M7b of the unit's W and L) with gate, source and drain on VSS;
- for each group of each mirror, named by the code bit of the switch on its cascode-gate line, and for the input units, its unit count against the group table and its centroid's distance from the centre of the grid, each axis in its own pitch. Groups of four or more must lie within a quarter pitch, the one- and two-unit groups and the input units within one pitch, and each G1 and G2 pair's joint centroid within a quarter pitch.

It prints every figure, exits 1 naming each part that fails, and exits 2 for a missing or garbled GDS, a GDS without the top cell `mirror_array`, a missing or garbled sizing file or an unknown kit. On the array built at commit 8e829c9 it passes with these figures:

| Figure | Value |
|---|---|
| guard ring | closed in tap, li1 and met1, inner box 61.44 x 65.35 um, on VSS |
| longest run without a licon, an mcon | 0.46 um, 0.37 um (left and right sides) |
| dummies | 46 of 46 ring positions |
| groups B2, B3 and B4 of both mirrors | 0 pitch from the centre |
| groups B0 and B1 of both mirrors | 0.5 pitch |
| input units | 0.833 pitch |
| joint centroid of every G1 and G2 pair | 0 pitch |

`tests/test_layout_check.py` builds arrays from the placements of `tests/cases/layout/` with the layout step's own generator and edits some of them in the test: two even column counts (6 and 8), which pass, and an odd count (7), which must fail naming the one-unit pair; a group moved by one row; a group at exactly a quarter pitch, which passes, and one at 0.258 pitch, which fails; two groups off by unequal amounts in both orders, reported worst first; a ring cut through, a ring without cuts, a ring with a run of 2.21 um without licon (fails) and one of 1.99 um without mcon (passes); one ring dummy missing and one with its gate cut off VSS; a truncated GDS, a GDS of another cell, a missing or garbled sizing and the kit `nokit`.

## Characterising the unit stage

The bench `benches/sky130/unit_stage.sp` drives one unit stage from a cascoded diode made of another, with the unit current `iunit` into the diode and 0.9 V on CASC and OUT. It prints the mirror error at 0.9 V (`ratio_err_pct`), the output resistance from a 10 Hz small-signal point (`rout_mohm`, in MOhm) and the lowest output voltage that keeps the current within 1 % of its value at 0.9 V (`vout_min_v`). No row of the specification reads these figures, so `signoff run` does not run the bench. You run it on the extracted cell with

```
make characterise    # every corner, at 1 uA and 2 uA, around the sized unit current of 1.5 uA
make mismatch        # 300 mismatch samples at tt, at 1 uA and 2 uA
```

which call `signoff sim`. In the `.ci/run` of commit 912e9cc, `make characterise` gave these figures for the sized 1/2.41 um unit, over the seven corners of the specification:

| Figure | 1 uA | 2 uA |
|---|---|---|
| `rout_mohm` | 59.2 to 368 | 9.50 to 33.5 |
| `vout_min_v` | 0.26 to 0.42 V | 0.43 to 0.72 V |
| `ratio_err_pct` | 0.069 to 0.27 | 0.068 to 0.31 |

The bench holds CASC at 0.9 V, below the 1.09 V that the sizer's cascode bias gives at tt. At 2 uA that leaves M7a near the edge of saturation, so the figures at 2 uA do not describe the unit inside the OTA, where the sizer's bias holds its drain at 0.29 V. The test `tests/test_unit_bench.py` runs the same deck through the runner on the schematic at tt and measures it a second way. The output resistance from the small-signal point agreed with a DC difference over 0.85 V to 0.95 V within 0.1 %, and the current 20 mV below `vout_min_v` lies under 99 % of its mid value while 20 mV above it lies over.

`make mismatch` at commit a5dae91 gave a standard deviation of the mirror error between the two unit stages of 5.44 % at 1 uA and 2.52 % at 2 uA, so one unit spreads by about 3.85 % and 1.78 %. The unit has the same size at commit 912e9cc, and the sizer's own run of 100 instances of one device at its unit current of 1.64 uA gave 2.99 %. The two mirrors average each other's errors in gm, so the 15 to 16 step spreads by the square root of 15.5 times one unit's sigma, and 3.7 sigma within 0.5 LSB allows 3.43 % for one unit. This takes the spread of the current at a fixed gate voltage, which at the unit's gm/ID of about 10 is larger than the spread of the small-signal gain that sets the DNL. The 95 % interval of the sizer's run reaches 3.47 %, just past the 3.43 %; the sizer holds the run's value, not its interval, to the limit. The bench's 1.78 % at 2 uA lies below the sizer's figure, which fits M7a working near the edge of saturation there, where the current depends less on the threshold. That reading was not checked further.

## Characterising the mirror array

The cell `mirror_array` holds both programmable mirrors with their input units, groups, second cascodes and code inverters. The bench `benches/sky130/mirror_array.sp` drives it with an ideal gate drive. Each mirror input (d1, d2) takes N times the unit current at the nominal Vctrl point, and a voltage-controlled source with a gain of 10^6 drives the gate (a1, a2) to hold the input units' drains at the sized drain voltage. That source draws no current, so the input units carry exactly the reference. vcasc and vcasc_top come from ideal sources at the sizer's values, and OUTP and OUTN are held at VCM by sources whose currents are the outputs. `python -m paltrim netlist` writes these values into `build/sky130/bench.params`:

| Parameter | Value from `sizing.json` |
|---|---|
| `array_vcasc`, `array_vcasc_top` | `vcasc`, `vcasc_top` |
| `array_drain` | `unit_drain`, the input units' drain voltage |
| `array_gate` | `unit.vgs`, the start of a1 and a2 |
| `array_iunit` | `predicted.unit_current.nominal` |
| `array_inputs` | `input_units`, N |

A DC sweep of a code source from 1 to 31, decoded into B0 to B4 (high is VDD), visits every code. Under HSPICE compatibility each point is solved from scratch, and without the start on a1 and a2 every point of the extracted array took dynamic gmin stepping. The points are solved to reltol 1e-6, because at 1e-5 the DNL at ss_hot moved by 7 % with the start point. For each mirror the bench prints, with `outp` for G1 and `outn` for G2:

| Figure | Meaning |
|---|---|
| `outp_ua_c1` to `outp_ua_c31` | the output current at each code, in uA |
| `outp_ratio_c1` to `outp_ratio_c31` | the current of each code over that of code 1 |
| `outp_ratio_31_1` | code 31 over code 1 |
| `outp_dnl_lsb` | the largest \|I(k+1) − I(k) − LSB\| over the codes, in LSB = (I31 − I1)/30, as the gm bench takes it |

The bench stops with an error when the bits do not spell the code or an input drain is more than 0.1 mV off its voltage. No row reads these figures, so `signoff run` does not run it. `make characterise` runs it after the unit stage at every corner, on the extracted cell and on the schematic, each into its own folder (`build/signoff/array_extracted` and `build/signoff/array_schematic`), and then prints both side by side with `python -m paltrim.characterise`. The table gives every code's current and ratio at each corner, and for each mirror the ratio 31/1, the DNL and the shift (the largest difference of an extracted current from the schematic one) at each corner, with the worst corner of each. A missing, short or garbled run log, a run without a code, a printed ratio or DNL that does not follow from the printed currents, and a folder whose runs simulated the other netlist stop it with exit status 2.

`taskset -c 4,5 make characterise`, in a clone at commit e00bc95 with the uncommitted array work (the netlist and layout of the cell as committed in 750dad5), took 24 s for the extracted runs and 6 s for the schematic ones. The currents of the two mirrors agreed to the digits printed, and no point took gmin stepping. The reference at tt was 3 x 1.6474 uA.

| Figure, both mirrors | Extracted | Schematic |
|---|---|---|
| code 1 at tt | 1.64873 uA | 1.64730 uA |
| code 31 at tt | 51.1106 uA | 51.0664 uA |
| ratio 31/1, least | 30.99992 (tt_cold) | 30.99986 (tt_cold) |
| ratio 31/1, greatest | 31.02736 (ff_hot) | 31.02777 (ff_hot) |
| DNL, worst | 3.35e-3 LSB (ff_hot) | 3.37e-3 LSB (ff_hot) |
| DNL at the other corners | 8.9e-6 to 5.8e-4 LSB | 7.0e-6 to 5.8e-4 LSB |
| shift of the extracted currents, least to worst | 0.070 % (tt_cold) to 0.235 % (ss_cold) | |

The extracted currents lie above the schematic ones at the tt and ff corners and below them at the ss corners. At ff_hot each larger group reads slightly more than its share (code 16 is 16.016 times code 1), and the DNL there is largest at the step from code 15 to 16.

`tests/test_array_bench.py` runs the deck at tt on the schematic with the reference of G2 lowered to 0.8 times that of G1, so that a bench that reads one mirror for the other fails. It compares codes 1 and 31 of both mirrors with a second calculation through the runner: a DC sweep of both gates with the bits set by its own sources and each input drain held at the sized voltage, read where the input units carry their reference. The two agreed within 1e-6 (G1 at code 31, 51.066398 uA from the bench and 51.066393 uA from the sweep), against the 1e-4 that the test allows, and each lies within 1 % of the code times the unit current. `tests/test_characterise.py` holds the table printer to the written runs in `tests/cases/characterise/`.

### The mirror nodes with the array's wiring

The gm bandwidth row rests on the mirror nodes a1 and a2, so the array's wiring on them is carried back into the OTA's schematic before any more of the OTA is drawn. `python -m paltrim.wiring --kit sky130` reads the flat extracted array that `signoff extract signoff/ota_sky130.toml mirror_array` writes (`build/extracted/mirror_array.spice`) and measures the capacitance of a1 and of a2 at tt and code 31, each with a 1 V AC drive at 1 MHz, the units at the sizer's bias and the other node held, once on the extracted netlist and once on the schematic. The difference is the wiring, the extraction less the schematic's devices. It writes a variant of the OTA schematic, `build/variants/array_wiring/sky130/ota.spice`, with each mirror node loaded to VSS by its wiring and an allowance of 60 fF for the routes still to come between the buffers and the array: 100 um on each node at the 0.6 fF/um that the array's own a1 shows (125 fF over its three tracks of 60 um and its 30 um line). `make characterise` then runs the ac bench at every corner on that variant (`signoff sim signoff/ota_sky130.toml ac -D build=build/variants/array_wiring`), and `signoff sim` fails if the gm bandwidth or any other binding row is missed there.

| Mirror node, at tt and code 31 (`make characterise` at commit 49df167) | a1 | a2 |
|---|---|---|
| extracted array | 678.8 fF | 680.4 fF |
| schematic | 544.4 fF | 544.4 fF |
| wiring, the difference | 134.4 fF | 136.0 fF |
| wiring, summed from the extracted capacitors | 105.4 fF | 106.6 fF |
| carried into the variant, with the allowance | 194.4 fF | 196.0 fF |

The simulated wiring reads 28 % above the summed capacitors. About 8 fF of that comes from the units being drawn as two fingers of 0.5 um where the schematic has one device 1 um wide, and most of the rest from the coupling to the groups' output lines, which move against a1. The variant carries the simulated figure. With six input units, two replica units on each mirror node, the tail clamp at a share of 0.8 and the 60 fF allowance, the ac bench on the variant gave a gm bandwidth of 36.25 MHz at worst (ss_hot), 40.14 MHz at tt and 43.76 MHz at best (ff_cold), against 45.3 MHz on the plain schematic, and every other binding row of the ac bench met as on the plain schematic (the CMFB margin 55.5° at worst, ss_cold), in the steps of `make characterise` at commit 49df167. With three input units and a clamp share of 0.7 the same steps gave 20.18 MHz at ss_hot (commit d67a7d9).

The same run compares the extracted load with the sizer's load model in one convention, both with Cc (53.0 fF from the kit's model) and the replica units (29.4 fF, two unit gates of the schematic). The sizer counts 31 + N unit gates from its tables, 519.3 fF, which gives 601.7 fF in that convention, against 761.3 fF extracted, 26.5 % more. The schematic's own devices read 4.8 % above the tables' gate capacitance at the operating point, and the wiring does the rest. The sizer's model leaves out the wiring as it leaves out Cc and the replicas, and its 16 MHz pole rule was set from bandwidths measured on the plain schematic; the model was not changed in this work.

`tests/test_wiring.py` holds the tool to written netlists in `tests/cases/wiring/` (a good one, a garbled value, a node without a capacitor, a truncated file and a missing one), holds the schematic's node to 31 + N unit gates measured alone (within 15 %; 544.4 fF against 37 unit gates at commit 49df167), Cc to its area at 2 fF/um2 (53.0 against 50.0 fF), and the simulated wiring to the summed capacitors (between 1.0 and 1.4 times).

## The design file

`designs/ota_KIT.toml` names its kit and holds the target in `[target]` and the sizer's hand choices in `[choice]`. Every entry is a table with the value and a one-line reason, and a value without a reason is refused:

```
[choice.input_units]
value = 2
reason = "A = code/2 gives the target gm with a 6 uA tail"
```

The gm is given in one of two forms, and a file with both or neither is refused:

| Target | Meaning |
|---|---|
| `gm_c16` | gm at code 16 and the nominal Vctrl point at tt, in S |
| `gm_range` | `[least, greatest]` in S: the least gm, at code 1 and the low Vctrl point, and the greatest, at code 31 and the high point, each held at tt, ss_cold and ff_hot. The sizer sizes the gm at code 16 that leaves equal room at both ends, in up to four sizings, and refuses with term 'gm range' a range wider than the design reaches |
| `line_capacitance` | the grounded capacitance of each line of the trim study's filter, in F |
| `load_capacitance` | the load on each output of the CMFB phase-margin row, in F |
| `output_swing` | the swing of each output around VCM that the headroom budget allows for, in V |

Every choice that scales with the target is written per unit of target gm or is solved by the sizer: the tail is `tail_per_quad_gm` amperes for each siemens of the quad's gm, the quad is `quad_width` wide at `quad_length` for each part and its part count and the input units are solved, and the level shifters scale with the quad. The choices left are dimensionless or of the technology. They are the common mode VCM, IBIAS and the current ratios of the tail, the level shifters, the steering pair, the buffers and the CMFB, the least input unit count N, the lengths and reference widths of the bias devices, the quad's part width and length, the level-shifter size, the cascode length, the margins of the units' drain voltage, of the output sources and of the quad's strong inversion, the high Vctrl offset, the tuning ratio that the low Vctrl point must reach, the floor current of the M1 and M2 shifters as a share of the follower current, the width of the steered sinks in reference widths, and the side of the compensation capacitor.

## The kit file

`paltrim/kits/KIT.toml` holds the supply, the model libraries with their corner and mismatch sections, the ngspice start-up lines, the device names, the grids of the tables and the mismatch data, the GDS layer table and the design rules that the primitives use. `[sources]` names the kit document of the supply, the models, the devices and the start-up lines, and each rule gives its value in um with the title and section of the kit document that it comes from. No other file names a layer number or a device. The SG13G2 kit file has no layer table, rules or grid yet; these come with its layout, and a step that needs them stops and names the missing section.

The layout primitives in `paltrim/layout/primitives.py` are plain functions of their parameters that return a gdstk cell: `mosfet` (nmos or pmos with W, L and fingers, shared diffusion, contacts up to met1 and a gate contact head), `tap` (substrate or n-well tie), `guard_ring` (a closed tap ring with contacts and met1) and `via_stack` (li1 up to met3). A request below a minimum rule of the kit file is refused with the rule's name and source. The cell `primitives` holds a pfet in an n-well guard ring and an nfet in a substrate guard ring with its drain lifted to met3 through a via stack, so that `signoff` proves every primitive in DRC, LVS and extraction before the OTA uses it.

## Sign-off and open items

`signoff/ota_sky130.toml` and `signoff/ota_sg13g2.toml` include the locked specifications `signoff/ota_sky130.limits.toml` and `signoff/ota_sg13g2.limits.toml`, list the cells with their GDS and schematic, the gm, lin, ac and noise benches, and the planted faults. Until the OTA has a layout, `signoff` measures each row on its schematic as the item `ROW/schematic`, and the row itself stays open for the layout. `signoff`'s LVS extracts with Magic and compares with netgen on both kits; the SG13G2 kit's KLayout LVS deck is not run, and no SG13G2 cell is drawn yet. The limits files are copies of the locked specification and are never edited here. To take in a new version of the specification, run `rsync -rl --exclude pending ../shared/lock/ .` from the project's root.

`signoff/pending` lists every open item on its own row, with its reason. Rows under `ota_sky130:` and `ota_sg13g2:` are items that `signoff` judges and that are not met yet. Rows under `paltrim:` are parts of the specification that `signoff` does not judge or that are not built yet, among them the stretch rows, the planted faults of the layout and the later releases. CI prints the list at the end of every run, and no release is cut while it holds a row.

### Planted faults

| Fault | Patch | Build | Must fail |
|---|---|---|---|
| `msb_group_halved_ratio`, `msb_group_halved_dnl` | `tests/faults/msb_group_halved.patch` gives the 16-stage group 8 stages in the group table | size and netlist of the kit, and on SKY130 the layout, whose mirror array then holds 8 units in that group | `spec:gm_ratio` and `spec:gm_dnl` |
| `guard_ring_missing` (SKY130) | `tests/faults/guard_ring_missing.patch` leaves the mirror array's guard ring out of the layout generator | the layout step | the command `build/venv/bin/python -m paltrim.layout.check --kit sky130 build/sky130/gds/mirror_array.gds`, which must print `no closed ring of tap diffusion` |
| `dummies_missing` (SKY130) | `tests/faults/dummies_missing.patch` leaves every ring position of the mirror array empty | the layout step | the same command, which must name the dummy ring's positions (`dummy ring: row`) |
| `sizer_k_inverted` | `tests/faults/sizer_k_inverted.patch` inverts W/L in the K function | none | the command `build/venv/bin/python -m paltrim size --kit KIT`, which must stop at the budget term `quad strong inversion`; on SKY130 with `--design tests/cases/designs/three_input_units_sky130.toml`, the design file with three input units, because the design's quad of six input units is square (2 x 2.249/4.5 µm) and the patch changes nothing there |
| `sizer_k_inverted_fixed_quad` | the same patch | none | the command `build/venv/bin/python -m paltrim.quadcheck tests/cases/quad/wl4_KIT.toml` |

Under the inverted K function the sizer draws the inverse W/L at the same tail, which leaves the quad (W/L 0.50 on SKY130, 0.63 on SG13G2) without its strong-inversion margin, so on both kits the patched sizer refuses its own quad and builds nothing to measure, and the entry is a command fault on the size step that names the term. Before the Vb offset repair the SG13G2 quad was near square (W/L 0.98), the patched sizer completed there, and the entry was a listed miss. The second entry shows on both kits that the patched K function misses a fixed W/L = 4 quad's operating point.

## Tests and CI

`make pytest` runs the unit tests in `tests/` with one pytest-xdist worker per core that the process may use (`nproc`), and the tests that share a bench run of a module fixture on one worker (a pytest-xdist group), so that each bench runs once. They read the built tables, so a missing or broken table file fails them. Inputs written for the tests are in `tests/cases/`. `.ci/run` installs what it uses, builds the tables (printing their wall time and their count of ngspice runs), runs `make test` and prints the wall time of each step and the pending list. It passes with an empty `HOME`. On two cores pytest stays under the plan's four minutes: 225.7 s in the `.ci/run` of commit 770d09b on a clean clone (`taskset -c 0,1`, empty `HOME`), which ended green after 2369 s, with the sign-offs at 1835 s (SKY130) and 727 s (SG13G2) side by side and `make characterise` at 101 s. On all eight cores the `.ci/run` of the same commit ended green after 811 s, with pytest at 72.4 s, the sign-offs at 538 s and 180 s, and at most 8.9 GB in use. At commit 8ffea3c pytest took 242.6 s on two cores. Before six input units it took 238.7 s and 224.8 s in two `.ci/run` of commit 14a757a on clean clones, each on two cores of its own (`taskset -c 0,1` and `taskset -c 2,3`, empty `HOME`), the two running side by side. Those runs ended green after 1309 s and 1282 s, with the sign-offs at 669 s and 665 s (SKY130) and 687 s and 694 s (SG13G2) and `make characterise` at 82 s and 80 s. Since the filter benches run the extracted mirror array, the `.ci/run` of commit 7c1f6db on a clean clone (`taskset -c 0,1`, empty `HOME`) ended green after 2257 s, with pytest at 248.6 s, the sign-offs at 1624 s (SKY130) and 776 s (SG13G2) and `make characterise` at 143 s. Before the mirror array work, 215 s in each of two runs of `taskset -c 6,7 build/venv/bin/python -m pytest -n 2 --dist loadgroup` at commit e00bc95 with the bench-start sweep moved out, against 236 s without that move on the same clone (305 s at commit c8b17cf); the array's own tests added the rest. With six input units and the tests of the rows' points, pytest alone on two cores (`taskset -c 0,1 build/venv/bin/python -m pytest -n 2 --dist loadgroup`) took 248.3 s at commit 1cbc78e, and 237.3 s on the tree of the commit that added `tests/cases/benches/kit_standin.sp`, whose stand-in tests load no kit model. `tests/test_bench_starts.py` holds the SG13G2 sweeps to `.ac` points at codes 1, 15, 16 and 31, and `make bench-starts` at every code (see Benches).

The tables of a kit depend only on the table, mismatch, runner and lookup modules, the kit loader and the kit file, so a change elsewhere, a planted fault among them, never reruns the sweeps. `tests/test_make.py` checks this with `make -n`.

## Further documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | the review record: each finding of the design reviews (D1 to D13, R1 to R17) with the test or run that covers it |
| `doc/trim.md` | the trim study and the rules that the filter sections must follow |
| `doc/tuning_mismatch.md` | the report of `make tuning-mismatch`, generated by `python -m paltrim.tuning`: the tuning ratio and the offset of Vb over 300 mismatch samples on each kit |
