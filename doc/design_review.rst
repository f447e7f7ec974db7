Design review record
====================

The plan was read against the specification in five reviews. The first named its findings D1 to D13, the second added R1, the third R2 to R6, the fourth R7 to R11 and the fifth R12 to R17. This record gives, for each finding, the test or run that covers it now, or says that it is open and which step of the plan's order of work will cover it. The steps are: 1 primitives and the unit output stage, 2 the simulation runner, device tables and mismatch data, 3 the sizer, the whole-OTA netlist and the gm and lin benches, 4 the ac and noise benches, 5 the SKY130 layout with its structure check and faults, 6 the SG13G2 layout, 7 the trim study, 8 the studies and later releases.

The tests named here live in ``tests/``. ``make test`` runs all of them after ``make`` has built the tables of both kits, and ``.ci/run`` runs ``make test`` on a clean clone. Figures credited to ``make signoff`` come from the two sign-offs that it runs side by side, at the commit named, and sizing figures from the ``sizing.json`` that its build wrote.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 64

   * - ID
     - Finding
     - Covered by
   * - D1
     - The PMOS quad has no headroom with its gates at VDD/2
     - Covered on the schematic. The quad's gates sit one NMOS level shifter below VCM, and the sizer's headroom budget (``sizing.json``, key ``budget``) holds at ss_cold and ff_hot at both Vctrl ends, or ``python -m paltrim size`` exits 2 naming the term. ``test_sizer.py::test_budget_rows_close`` checks every row of both kits, ``test_open_budget_is_refused_before_any_run`` a target that cannot close, and ``test_headroom_terms_at_ss_cold`` compares the tail, strong-inversion, level-shifter and mirror-input terms with an ngspice operating point at ss_cold. Its tail term is a listed miss since the clamp share of 0.7 (commit d67a7d9), now 0.8: with both inputs 75 mV up the clamp already takes part of the tail current, which the term leaves out, so the tail keeps 142.3 mV where the term puts 111.7 mV (commit 49df167). ``test_tail_term_without_the_clamp`` holds the term on a copy without the bypass pair, where the tail keeps 112.5 mV. The lin bench holds ``gm_linearity`` on the schematic at every corner of both kits in ``signoff run``.
   * - D2
     - The quad in weak inversion is linear only to about ±15 mV
     - Covered on the schematic. The budget's term ``quad strong inversion`` keeps M3 and M4 at least 0.2 V (SKY130) or 0.15 V (SG13G2) over threshold with 75 mV of input on the shifters. A budget that closed by only 4 mV at ss_cold with the shifter sinks near their edge gave 6.9 % on SKY130 in the lin bench, so the NMOS copies were widened to keep those sinks deeper in weak inversion. The sign-offs of the ``.ci/run`` of commit 28d25f9 measured ``gm_linearity`` at 1.33 % (SKY130, ff_cold) and 1.83 % (SG13G2, ss_hot) at worst over ±150 mV. After the Vb offset repair, a SKY130 steered sink at one reference width for 4 µA gave 7.0 % at ss_cold and the high point, and four reference widths brought it back; the ``.ci/run`` of commit 912e9cc measured 2.61 % (SKY130, ss_cold) and 2.18 % (SG13G2, ss_hot).
   * - D3
     - The Vb prediction ignores the body effect
     - Covered. The tables carry a Vsb axis, ``test_tables.py::test_threshold_rises_with_source_bulk_voltage`` shows the threshold rising over it, and the sizer solves each level shifter at its own source voltage. The confirmation operating point in ``sizing.json`` gives Vb within 1.6 % (SKY130) and 0.3 % (SG13G2) at the nominal Vctrl point, and ``test_sizer.py::test_confirmation_point_agrees`` holds it within 15 %.
   * - D4
     - The CI budget was over the limit before install and build
     - Covered on the schematic. ``make test`` depends on the build and runs both ``signoff run`` side by side (``make signoff``), each with its wall time, ``.ci/run`` prints every step's time, and pytest runs one worker per core. On a clean clone of commit a5dae91 under ``taskset -c 0,1`` with an empty HOME and the distribution's Python first in PATH, ``.ci/run`` took 970 s: the virtual environment and its packages 15 s, tables 168 s, sizing 26 s, pytest 143 s and the sign-offs 598 s (SKY130) and 611 s (SG13G2) side by side. With the machine's default PATH it took 971 s, on two other cores at the same time. That is inside the 25 minutes for ``.ci/run`` and the 15 for the two sign-offs that the schematic benches must reach, so that the extracted OTA can still fit the plan's 50 and 40. The extracted OTA is not drawn yet, so its share is not measured. With the mirror array and its structure check, faults, characterisation and wiring variant, two ``.ci/run`` of commit 14a757a on clean clones, each on two cores of its own and side by side, took 1309 and 1282 s: pytest 238.7 and 224.8 s, the sign-offs 669 and 665 s (SKY130) and 687 and 694 s (SG13G2), ``make characterise`` 82 and 80 s. With the filter benches on the extracted mirror array, the ``.ci/run`` of commit 7c1f6db on a clean clone (``taskset -c 0,1``, empty HOME) took 2257 s: pytest 248.6 s, the sign-offs 1624 s (SKY130) and 776 s (SG13G2) side by side, ``make characterise`` 143 s. That is inside the plan's 50 minutes for ``.ci/run`` and 40 for the sign-offs, but past the 15 minutes that the schematic benches were to reach, and pytest is 9 s over the plan's four minutes. R17 gives the measured allowance for extraction.
   * - D5
     - Stepping codes with ``alterparam`` and ``reset`` is too slow
     - Covered. No bench uses ``reset``. Each bench visits the codes and Vctrl points as states of one source, which its own behavioural sources decode into B0 to B4 and VCTRL, and every operating point starts from the sizer's confirmation point, which ``bench.params`` carries as a ``.nodeset`` line. On SG13G2 the gm, lin and ac benches sweep the states in one DC sweep, the codes in Gray order. SKY130 runs ngspice in HSPICE compatibility, which solves every DC sweep point from scratch, so there gm comes from one ``.ac`` point a state and the lin bench steps Vid through a slow transient for each case. ``test_benches.py::test_gm_against_scratch`` (SKY130, points from scratch, every code and Vctrl point) and ``test_bench_starts.py::test_sg13g2_bench_against_ac_points`` (SG13G2, points from the start point and from scratch at codes 1, 15, 16 and 31 and every Vctrl point; ``make bench-starts`` at all 31 codes, outside CI) hold the gm bench to ``.ac`` points within 1e-4, and both read the bench's log for a start net that ngspice did not find and for gmin stepping at tt (``test_benches.py::test_gm_bench_takes_the_start`` on SKY130). ``test_benches.py::test_gm_against_dc_difference`` and ``test_lin_against_tight_sweep``, ``test_ac_second.py::test_gains_against_scratch`` (the gain of every code at the Vctrl point of the least gain against ``.ac`` points from scratch) and ``test_bench_starts.py::test_sg13g2_gains_against_ac_points`` (SG13G2, codes 1, 15, 16 and 31 at every Vctrl point, from the start point and from scratch) and both gm, lin and ac paths in ``test_bench_measures.py`` cover the rest. ``scripts/bench_benches`` measures the CPU time of each bench before and after a change on one core. On SKY130 a device of several parts is one instance with ``m`` and ``mult``, which took the SKY130 benches from 467 instances to 234; ``test_spice.py::test_multiplied_device_is_its_parts`` holds such an instance to its repeated parts in current and to half the mismatch shift of one part at four parts, and ``test_netlist.py::test_multipliers_only_as_the_kit_gives_them`` keeps multipliers off the project's own subcircuits.
   * - D6
     - A 1:1 mirror input puts the code-31 current near three times the stretch row
     - Partly. The mirror input is N unit devices (N = 3 on SKY130, 6 on SG13G2), so A = code/N. The ac bench measures the code-31 supply current with the CMFB loop closed, 154.9 µA (SKY130, signoff run at commit d67a7d9) and 115.8 µA (SG13G2, at commit cfa2968) at worst over the corners, above the 60 µA stretch row, which stands printed on the pending list. ``test_ac_second.py::test_supply_current_by_device`` sums the device currents against the bench's figure.
   * - D7
     - A tail current set from an absolute VCTRL spreads about 10 times over corners
     - Covered on the schematic. The tail is a fixed share of IBIAS, and VCTRL steers a share of an IBIAS-derived current against VCM into the level shifters that make Vb. The sizer picks the low Vctrl point as the highest one with a predicted tuning ratio of 4.6 at ss_cold and ff_hot that also holds 4 with a 3.7-sigma offset of Vb in either sign (R8). A floor current in the M1 and M2 shifters keeps Vb at the low point from following the steering pair's tail, which spread it 1.6 (SKY130) and 3.4 times (SG13G2) between ss_cold and ff_hot. The ``.ci/run`` of commit 912e9cc measured ``vctrl_range`` at 5.39 (SKY130, ss_hot) and 5.43 (SG13G2, tt_hot) at worst.
   * - D8
     - Mismatch data at one bias and 3 σ sizing miss the 40-sample row
     - Covered on the schematic. The sizer takes the unit with the least gate capacitance whose current sigma at the unit current keeps 3.7 σ of the 15 to 16 step within 0.5 LSB, then runs 100 instances at the drawn size and takes the next unit where they spread more (``sizing.json``, key ``confirmation``). ``test_sizer.py::test_unit_holds_the_step`` checks both. ``gm_dnl_mismatch`` over the 40 samples was 0.12 LSB (SKY130, commit a429389) and 0.17 LSB (SG13G2, commit d3c5d9c) at worst.
   * - D9
     - The inverted-W/L fault could not fail the pred rows
     - Covered. ``k_factor`` in ``paltrim/sizer/quad.py`` serves the quad's size and the prediction. The patched sizer refuses its own quad on SKY130 (R5), and the second fault entry runs ``python -m paltrim.quadcheck`` on the W/L = 4 quads of ``tests/cases/quad/``, which the patch moves 94 % off the ngspice operating point. The fixed-quad entry fails on both kits in ``signoff run``. Until the Vb offset repair the SG13G2 quad was near square (W/L 0.98), the patched sizer completed there, and that entry was a listed miss. Since then the SG13G2 quad is 1.88/3 µm (W/L 0.63), the patched sizer refuses it at ``quad strong inversion`` as on SKY130, and both kits' entries pass in the ``.ci/run`` of commit 912e9cc.
   * - D10
     - Cutting one cascode gate leaves a floating node
     - Partly. The floating-gate probe of the review is ``tests/cases/spice/floating_gate.cir``, and ``test_spice.py::test_floating_gate_fails`` shows that the runner refuses it with all four log messages. The cut on the shared cascode-gate line of G1's one-stage group comes with the whole OTA's layout (step 5); the mirror array holds that line but not yet the OTA around it.
   * - D11
     - ngspice exits 0 after failed convergence
     - Covered. ``paltrim/spice.py`` reads the log of every run and fails on a singular matrix, failed gmin or source stepping, a transient operating point, an error line, a non-zero exit status, a missing or non-finite vector and a plot that its analysis did not leave. ``test_spice.py`` runs a deck in ``tests/cases/spice/`` for each of these, two of which show their message alone, and one good run.
   * - D12
     - One shared deck cannot find its kit's parameters
     - Covered. ``benches/KIT/NAME.sp`` include ``build/KIT/bench.params`` and a body in ``benches/common/``, and ``python -m paltrim netlist`` writes the nine predicted gm values, the start point and the switch ``dc_restarts`` into ``bench.params``. The pred rows are measured at tt on both kits. ``test_netlist.py::test_bench_start_point`` and ``test_dc_restarts_follow_the_start_up`` check the start point and the switch, and ``test_netlist_without_a_start_net_is_refused`` a netlist that lacks a start net.
   * - D13
     - Supply current and CMFB stability were measured where they cannot be seen
     - Covered on the schematic. The ac bench closes the CMFB loop with 1 pF from each output to ground and reads ``idd_c31_ua`` there and ``cmfb_pm_deg`` from the loop gain at codes 1, 16 and 31 at the three Vctrl points, on both kits at every corner in ``signoff run``. The margin was 50.3° (SKY130, ss_cold, signoff run at commit dba4b77) and 70.2° (SG13G2, ff_cold, at commit cfa2968) at worst. ``test_ac_second.py::test_supply_current_by_device`` sums the drain currents of every device on VDD in an operating point against ``idd_c31_ua``, and ``test_cmfb_margin_against_overshoot`` compares the margin with the overshoot of a common-mode step. ``test_bench_measures.py`` holds the bench's reading to hand values on behavioural stand-ins, a loop of the wrong sign among them. The filter sections must also load the CMFB in common mode (R1).
   * - R1
     - The filter's capacitors give the CMFB loops no common-mode load
     - Open, and it holds for the plan. See the next section.
   * - R2
     - A tail that follows Vb cannot hold linearity and headroom at ss_cold
     - Covered on SKY130, open on SG13G2. The tail is fixed at 8 µA (SKY130) or 10 µA (SG13G2) since the Vb offset repair (9 and 12 µA before) and does not follow Vb. The budget holds at both Vctrl ends, and ``gm_linearity`` holds at every corner. A tail that follows the steered current in part was tried in the sizer and gained 1.5 dB at the low Vctrl point, because the strong-inversion term fixes most of the tail there too. The gain lost at the low point is instead made up by a second cascode above each unit group: ``dc_gain`` holds at 42.9 dB (SKY130, ss_cold, code 1 at the low Vctrl point, where the trims of at least 0.6 of a unit conduct more below their cascodes) at worst in ``signoff run`` at commit dba4b77, and SG13G2 reaches 27.4 dB (ff_hot) to 34.3 dB there, unmet. Off groups leaked into the outputs at ff_hot (16.8 dB at commit d3c5d9c) until their second cascodes' sources were pulled up to VDD; now the active units and their PMOS sources fall short at every code, because gm over the output current is small at the low Vctrl point. ``test_sizer.py::test_dc_gain_estimate_against_open_loop`` holds the sizer's estimate within 3 dB of an open-loop run, and ``test_ac_second.py::test_gain_against_gm_and_rout`` holds the bench within 1 dB of gm times an output resistance from a DC step. A study on copies of the SG13G2 netlist of commit bdefbdc, run with the ac bench at every corner and not committed, sank 3 µA of each quad drain's 7 µA before the mirror input: the least gain rose to 36.4 to 38.2 dB at tt, tt_cold and ss_cold and to 40.4 to 41.4 dB with the low Vctrl point at 0.49 V as well, but stayed between 28.3 and 35.6 dB at the hot corners in both variants, where off devices on the outputs hold code 1. The section "SG13G2 DC gain on the schematic" below gives every attempt and figure.
   * - R3
     - The CMFB loop cannot be broken in the extracted cell
     - Covered on the schematic. The ac bench reads T = H/(1 − H) at the VCM port, with the OTA's inputs on their own source, and takes the phase at the unity crossing within one turn. ``test_ac_second.py::test_cmfb_loop_against_loop_break`` writes a test-only variant of the SKY130 schematic whose CMFB sense gates are broken out through a large inductor and driven through a large capacitor, and holds the bench's unity frequency within 10 % and its margin within 3° of it at code 31 (at commit a429389, 6.17 MHz and 67.1° from the bench against 5.89 MHz and 68.7° at the break). VCM also drives the gate of the Vctrl steering device, which cost up to 2° in the reading, on the safe side. Since the Vb offset repair the two part by 4.4° at code 31, the low point and tt (65.5° from the bench against 69.9° at the break), so the margin test is a listed miss (strict xfail); the unity-frequency test still holds. The CMFB pairs' finite common-mode rejection lifts H about 1 % above 1 at low frequency on SKY130, where T exceeds 100, so the reading is good only near the crossing, which is where the margin is read.
   * - R4
     - Tables without a width axis mislead the sizer
     - Covered. W is a table axis, and the mismatch data span W and L separately (``test_tables.py::test_width_axis_resolves_current_density``, ``test_mismatch.py::test_narrow_device_matches_worse_than_its_area``). The sizer keeps the unit's width on the mismatch data's own widths and confirms it with 100 instances at the drawn size. On SKY130 at commit a429389 that run refused 1/1.9 µm (3.61 % against 3.43 % allowed) and 1/2 µm (3.44 %), and kept 1/2.41 µm (2.86 %).
   * - R5
     - The inverted-K fault stops at the headroom budget
     - Covered. On both kits the patched sizer stops at ``quad strong inversion``, so ``sizer_k_inverted`` is a command fault on ``python -m paltrim size`` that names that term; on SG13G2 since the Vb offset repair, before which its near-square quad let the patched sizer complete (D9). Since six input units (commit 49df167) the SKY130 design's quad is square (2 x 2.249/4.5 µm), where the patch changes nothing, so the SKY130 fault sizes ``tests/cases/designs/three_input_units_sky130.toml``, the design file with three input units and a quad of 2.239/4.5 µm. Since the span work the quad is counted in parts of the chosen width, up to 32 of them, so the patched SKY130 sizer, which needs a quad about 9 µm wide at 4.5 µm, draws it in four parts and reaches the budget rather than stopping at the width; ``python -m paltrim size`` under the patch still stops at ``quad strong inversion`` (ss_cold, high Vctrl point, margin −99 mV), run on a copy with the patch applied. ``sizer_k_inverted_fixed_quad`` checks K·Vb on the fixed quad and fails under the patch on both kits in ``signoff run``.
   * - R6
     - Fault builds would remake the tables
     - Covered. The tables of each kit depend only on ``paltrim/tables.py``, ``paltrim/mismatch.py``, ``paltrim/spice.py``, ``paltrim/lookup.py``, the kit loader ``paltrim/kit.py`` and the kit file. ``test_make.py`` touches every other file under ``paltrim/``, the design file and ``pyproject.toml`` and finds no table run in ``make -n``, and finds one after touching each table source.
   * - R7
     - No correctly drawn mirror array could pass the centroid rule
     - Covered on SKY130. Groups of four or more units are held to a quarter pitch, the one- and two-unit groups and the input units to one pitch, and each G1 and G2 pair's joint centroid to a quarter pitch, by the layout step's placement (``paltrim/layout/placement.py``) and by the structure check (``python -m paltrim.layout.check``), which reads the GDS alone. R12 replaced the case of an odd column count that must pass with one that must fail. ``tests/test_layout_check.py`` builds arrays of 6 and 8 columns, which pass, a group at exactly a quarter pitch, which passes, and one at 0.258 pitch and one moved by a row, which fail. On the array of commit 8e829c9 the groups of 4, 8 and 16 units lie on the centre, the one- and two-unit groups 0.5 pitch off, the input units 0.833 pitch, and every joint centroid on the centre. See the section "Mirror array" below.
   * - R8
     - The tuning-ratio rule could not fail
     - Covered on the schematic. The sizer predicts sigma(Vb) at each Vctrl point from the mismatch data at the drawn sizes (``paltrim/offset.py``), and picks the low Vctrl point as the highest one at which the code-16 ratio holds at ss_cold and ff_hot both without an offset (at the design's 4.6) and as (Vb_high ± 3.7σ)/(Vb_low ± 3.7σ) ≥ 4, the lower of the two signs, and refuses a design whose Vb there is under five sigma at tt, ss_cold or ff_hot. ``test_offset.py`` holds the rule with each sign giving the lower ratio, a case just past 4 and an offset past the low point, and ``test_built_sizing_holds_both_rules`` both kits' sizings. Because larger quad devices load the gate nodes that set the low-point gm bandwidth, the sizer also estimates their pole (the shifter's gm over the quad device's gate capacitance) at ss_cold and ff_hot and refuses one below 40 MHz; it reads 53.6 MHz (SKY130) and 78.0 MHz (SG13G2) at the slowest, g3 at ff_hot, in a ``make build`` of commit 9211298 with the check added (the sizing is otherwise unchanged), and ``test_offset.py`` holds it to the formula on the tables and to a case just past 40 MHz. The estimate leaves out the sinks' drains and reads high; ``gm_bandwidth`` in ``signoff run`` is the measurement. See the section "Vb clear of its offset" below.
   * - R9
     - The low-Vctrl gm bandwidth rests on g1 matching g3, which the layout did not match
     - Open for the layout (step 5). On the schematic, off copies of the steered and floor sinks load g3 and g4 as those sinks load g1 and g2, and ``gm_bandwidth`` holds at every corner of both kits (28.1 MHz on SKY130, signoff run at commit d67a7d9, and 27.2 MHz on SG13G2 at commit cfa2968, at worst).
   * - R10
     - A 20 % tolerance on the a1 load was looser than the bandwidth margin
     - Covered for the mirror array, open for the routes still to come. ``python -m paltrim.wiring`` measures a1 and a2 on the extracted array and on its schematic and loads the OTA schematic's mirror nodes with the difference, 125.0 and 126.6 fF, plus an allowance of 60 fF for the routes between the buffers and the array (100 um at the 0.6 fF/um of the array's own a1); ``make characterise`` runs the ac bench on that variant at every corner under ``signoff sim``, which fails on a missed row. The gm bandwidth was 20.18 MHz at worst (ss_hot) at commit d67a7d9, with two replica units on each mirror node and the tail clamp at a share of 0.7, 0.9 % over the row, so the routes still to come have little room. The extracted a1 load in the sizer's convention with Cc and the replica units is 719.2 fF against the sizer's 558.4 fF, 28.8 % more, as a diagnostic of the load model; the model was not changed. ``tests/test_wiring.py`` holds the simulated wiring to the summed extracted capacitors and the schematic's node to its unit gates measured alone. Since the span work the sizer holds its own estimate of the mirror node's pole, N·gm of the input units over the table gate capacitance of 31 + N units at tt, at 16 MHz or more, taking more input units or another unit where it falls short (``paltrim/sizer/mirror.py``, ``NODE_POLE_MIN``). The 16 MHz is the 20 MHz row over the smaller of the two kits' ratios of measured to estimated bandwidth, 1.29 (SKY130, 29.1 MHz at ss_hot against 22.6 MHz) and 1.38 (SG13G2, 27.1 MHz at ff_hot against 19.7 MHz), from the ``.ci/run`` of commit 912e9cc. ``test_span.py`` holds the estimate to the formula on the tables and to a case just past 16 MHz. The ratio was measured at the design files' own targets only; ``gm_bandwidth`` has not been run at the ends of the span.
   * - R12
     - An odd column count can never pass the joint-centroid rule
     - Covered. ``paltrim/layout/placement.py`` refuses an odd count with a message, and the layout step chooses among even counts only (6 x 15 on SKY130). In ``tests/test_layout_check.py`` an array of 7 columns, built from a placement that the test writes, fails naming the pair G1 and G2 B0, whose joint centroid is 0.5 pitch off.
   * - R13
     - One shared output cascode cannot hold the SG13G2 stack over the codes
     - Open. It belongs to the output stage (the work after the mirror array), where any shared cascode is tried with the headroom budget at codes 1 and 31 and the output at its low swing. Nothing of it is built.
   * - R14
     - One trimmed PMOS source cannot hold the output common mode over the codes
     - Open, with the output stage. Today's sources are split into switched groups with a trim share in each, so the finding's single source is not built; the ac bench does not yet print the output common-mode error.
   * - R15
     - A quad check on pair centroids passes a layout with a gradient on Vb
     - Open, with the quad cell (step 5). The structure check covers the mirror array only; the quad's centroid rule and its failing pair case come with the quad.
   * - R16
     - SG13G2 LVS in KLayout would be claimed without a run
     - Open until an SG13G2 cell is drawn. No SG13G2 cell has a layout, so no SG13G2 LVS has run; the README says that ``signoff``'s LVS runs Magic and netgen on both kits and that the kit's KLayout LVS deck is not run.
   * - R17
     - The CI budget had no owner while every item must close within it
     - Covered: pytest took 225.7 s in the ``.ci/run`` of commit 770d09b on two cores, under the plan's 240 s (242.6 s at commit 8ffea3c), and that run ended green after 2369 s, inside the plan's 50 minutes. pytest holds the SG13G2 bench starts, and the SKY130 gm bench against ``.ac`` points from scratch, at codes 1, 15, 16 and 31 at each Vctrl point, and ``make bench-starts`` holds all 31 codes outside CI (529 s, passed, at commit e00bc95 with the change); two pytest runs on cores 6 and 7 took 214.8 and 215.2 s against 236.3 s before. ``scripts/extraction_allowance`` writes the SKY130 OTA schematic with every part repeated and the array's 68 dummy positions and six shorted input-unit devices added (716 flat devices against 307), and ``signoff run signoff/ota_sky130.toml --only spec`` on it took 594 and 618 s on two cores against 199 and 212 s for today's schematic. The 40 mismatch samples of the gm bench take 64 % of that time. Added to the 1620 core-seconds that both sign-offs take now, the estimate is 22 to 30 minutes for both with extraction, inside the plan's 40; parasitics, the whole OTA's DRC and LVS and SG13G2's own dummies are not in that estimate. On all eight cores of this machine (23 GB) the ``.ci/run`` of commit 770d09b ended green after 811 s, pytest 72.4 s, the sign-offs 538 s and 180 s, with at most 8.9 GB in use: ``filter.sp`` runs one start a run (0.69 GB) and ``make signoff`` caps each sign-off at one run for each 2 GB free.
   * - F1
     - In its filter connection, a code step or a power-up left the output common mode oscillating from rail to rail
     - Covered on the extracted array: a tail clamp keeps the quad's tail fed at a high input common mode; no start of ``filter.sp`` oscillates (signoff run at 49df167, and ``make signoff`` at 762be85 with one start a run), and under mismatch no die cycles at codes 16 and 31 (signoff run at 49df167); see F3 for code 1.
   * - F2
     - Under mismatch, dies latched in the filter connection with one output near VSS
     - Covered at codes 16 and 31: the CMFB pairs' wider sense side reads a latched die as a low common mode and lifts it; all 40 rest within 147 mV of VCM (signoff run at 49df167). Floor followers, gate pull-ups and strong-inversion pairs failed.
   * - F3
     - Under mismatch, dies rested at rails or cycled at codes 1, 31 and low Vctrl
     - Code 31 covered by six input units and clamp share 0.8, code 1's drifting dies by trims of at least 0.6 unit (signoff run at dba4b77); code 1 and low-Vctrl rails unmet, offsets past the range, out of reach.
   * - R11
     - The span work would break the pytest budget and judge the pred rows itself
     - Covered. ``make span`` (outside CI) runs the gm bench at tt on the schematic of the least, a middle and the greatest target of each kit's span under ``signoff sim``, on the kit's sign-off configuration with its ``[vars]`` entries ``build`` and ``decks`` pointed at the target's build folder, and writes pred_c1, pred_c16 and pred_c31 into ``doc/sizing_span_KIT.md``; the project runs no gm deck of its own for them. In CI, ``test_span.py::test_second_target_is_sized`` sizes one second target of each kit from ``tests/cases/designs/`` and holds the sizer's confirmation point (gm at code 16 against one ``.ac`` point) within 15 %, and the targets just outside each end of the span are sized without the confirmation runs. See the section "Span of targets" below for the figures and the pytest time.

Filter capacitors give the CMFB no common-mode load (R1)
--------------------------------------------------------

The plan builds each filter section from four OTAs and two MIM capacitors, which means one capacitor across each differential state-node pair. Such a capacitor passes no common-mode current, so in the filter every CMFB loop is loaded only by parasitics, near 0.2 pF, while the ``cmfb_phase_margin`` row proves the loop with 1 pF from each output to ground. With two equal higher poles, the loop's gain over C rises about six times and the loop oscillates. Neither ``cmfb_phase_margin`` nor ``trim_f0`` would show it, because the trim search reads a small-signal differential response.

The case holds for the plan. The filter and its CMFB are not built yet, so nothing was simulated. The trim study's description (``doc/trim.md``) requires a grounded capacitor on every output line, at least 1 pF for each OTA output joined at it, and a common-mode step transient of the filter at each corner. The transient stands on the pending list as ``paltrim:trim_study:cm_step``.

SG13G2 DC gain on the schematic
-------------------------------

The ``dc_gain`` row is unmet on the SG13G2 schematic, and its pending row ``ota_sg13g2:spec:dc_gain/schematic`` points here. ``signoff sim`` of the ac bench at commit 27276d1 gave 27.6 dB at ff_hot and 32.9 dB at the best corner, at code 1 and the low Vctrl point, and 30.6 dB at code 31 at ss_cold. The gain is short because gm over the output current is K·Vb over the quad's drain current, 0.035 per volt at code 1 at tt.

Attempts in the repository, in order:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Change
     - Least gain
   * - a second NMOS cascode above each unit group
     - 10.4 to 23.3 dB at tt
   * - 8 µm PMOS sources
     - not recorded
   * - the second cascode switched off with its group
     - 31.5 dB at tt
   * - a 2 µm second cascode
     - 17.0 dB at ff_hot
   * - the off groups' second-cascode source pulled up to VDD (kept)
     - 27.6 dB at ff_hot

Studies on copies of the netlist, changed outside the repository and not committed:

- Switching off the off PMOS groups' sources and taking 3 µA from each quad drain gave 30.3 dB (ff_hot) to 38.2 dB (tt), with the gm bandwidth at 27 MHz or more. Taking out the off groups' PMOS cascodes as well gave 38.5 dB at ff_hot and code 1, and 42.7 dB without their NMOS second cascodes too, though each of those PMOS cascodes carries only about 1 nA at ff_hot at Vsg = 0 (one 7.86/1 µm device swept alone).
- In copies of the SG13G2 netlist of commit bdefbdc, with the ac bench at every corner, sinking 3 µA of the 7 µA of each quad drain before its mirror input gave 38.2 dB (tt), 36.4 dB (tt_cold, ss_cold), 33.7 dB (ff_cold), 32.4 and 33.4 dB (tt_hot, ss_hot) and 28.3 dB (ff_hot), with the gm bandwidth at 27 MHz or more, the phase margin at 57° or more and the supply current at 84 µA. Sinking 5 µA took the bandwidth to 13 MHz.
- The same 3 µA sink with the low Vctrl point at 0.49 V as well gave 40.4 to 41.4 dB at tt, tt_cold and ss_cold, 37.6 dB at ff_cold and 30.5 to 35.6 dB at the hot corners, where the tuning ratio fell to 4.04.
- At the hot corners code 1 is held by the off devices on the outputs. An operating point at tt_hot shows 0.29 nA of subthreshold current in each off PMOS cascode at Vsg = 0, 14 pA of gate-drain tunnelling in each off NMOS second cascode, and the output common mode 90 to 100 mV above VCM. Switching off the off groups' PMOS sources and trims with their cascode source pulled to VSS gained 0.3 to 1.0 dB, and the off second-cascode gates at vbn 0.4 dB.
- The same sink written into the sizer (share 0.4, not committed) made the unit's mismatch rule lengthen the unit from 2.52 to 3.17 µm of channel at 0.7 µA. That took the gm bandwidth to 13.7 MHz at ff_hot (17.7 MHz at share 0.25), for 31.3 to 37.0 dB.

The low point's gain is the nominal point's times Vb_low/Vb_nom, 7.8/36.3 mV (−13.4 dB), so 40 dB there needs Vb_low above about 0.45·Vb_nom with the tuning ratio of 4 kept. The weak-inversion shifters' log law puts the nominal point above the geometric middle of the range: with Vb = n·Vt·ln(1 + steered share) alone, Vb_low/Vb_nom is 0.33 at a steering ratio of 3, with half of it steered at the nominal point, and the tuning ratio is 4.6. The next attempts are Vctrl points and steering that bring Vb_low nearer Vb_nom, taken with the Vb offset repair, and less off-device area on the outputs. The Vb offset repair (commit 912e9cc: tail 10 µA, steering ratio 5, a floor current in the M1 and M2 shifters) raised the sizer's Vb at the low point at ff_hot from 16.7 to 22.2 mV, but the ac bench gave 27.4 dB at ff_hot and 34.3 dB at best, against 27.6 and 32.9 dB before; in trial designs of that repair with a 12 µA tail and a steering ratio of 4 it gave 26.3 dB at ff_hot. Why the larger Vb at ff_hot did not raise the gain there was not analysed; the row stays unmet.

Vb clear of its offset (R8)
---------------------------

The finding: at commit 962c986, 300 mismatch samples of the SKY130 gm bench at tt gave one die whose gm changed sign at the low Vctrl point and ten whose code-16 tuning ratio fell below 4, because Vb at the low point (about 10 mV) stood near three sigma of the offset that the quad pairs, the level shifters and the steering copies add to it.

The prediction. ``paltrim/offset.py`` sums, at each Vctrl point, the threshold offsets of M1 against M3, of the shifter F1 against F3, the current errors of the shifter sinks, the floor sink and the steered sink over the shifters' gm, and the steering copies (the PMOS diode and its copy, the NMOS diode, the pair's offset through the slope of the steered current, and the pair's tail). Each device's sigma of Vgs comes from ``mismatch.json`` at its own gm/ID and size, by the area law of Pelgrom from the data's grid (``MismatchData.sigma_by_area``). The parts of one side count over sqrt(2), because gm follows the mean of the two sides' Vb, and the steering copies count whole. ``sizing.json`` holds the sum and its parts (key ``vb_offset``). ``test_offset.py::test_quad_pair_part_against_hand_calculation`` holds the quad pair's part to a hand calculation on a made-up mismatch set whose sigma times sqrt(W·L) is a straight line in gm/ID. On the design of commit 3ab3018, before any change, the sum gave 3.34 mV (SKY130) and 2.49 mV (SG13G2) at the low point, and the 300-sample runs of that commit (``signoff sim ... gm --corner tt --schematic --samples 300``, read as the study below reads them) gave 3.36 mV and 2.67 mV. Those runs had no failed sample; SKY130 had five ratios below 4 (the least 3.34) and SG13G2 none (the least 4.50).

What the corners showed. The rule at ss_cold and ff_hot could not hold on that design by any low point: Vb at a fixed low VCTRL rose 1.6 times (SKY130) and 3.4 times (SG13G2) from ss_cold to ff_hot, because the steering pair's tail current grows exponentially with temperature. Attempts, in order:

1. The design of commit 3ab3018 under the new rules: refused on both kits ("Vctrl range: no low point ... reaches a tuning ratio of 4.6, and 4 with a 3.7-sigma offset"). The final SKY130 choices with the floor taken away are refused the same way at the design's three input units and one quad part (``test_offset.py::test_design_without_floor_is_refused``). Since the span work the sizer tries more input units after a refusal, and it sizes those choices at eight input units with a quad of three parts, whose larger area lowers sigma(Vb); that sizing was not run on any bench.
2. A narrower steering pair, nearer strong inversion (0.5 µm wide), in the sizer's model of the shifters at ss_cold, tt and ff_hot: the spread of Vb at the low point stayed at 1.7 to 2.2 times, because the low point sits on the pair's tail in either case.
3. A fixed floor current in the M1 and M2 shifters from the NMOS reference, a share of the follower current (``floor_ratio``), with off copies on the M3 and M4 gates for R9: Vb at the low point becomes the log of a current ratio, which only n·UT moves between corners. With the floor, larger shifters (9/3 µm SKY130, 6/2 µm SG13G2) and a longer SKY130 quad (4.5 µm), both kits sized, and the candidates ran the gm, lin and ac benches at every corner under ``signoff sim --schematic``. The first SKY130 candidate (VCM 0.9 V, steering ratio 4, tail 8 µA) gave 7.0 % in the lin bench at ss_cold: the steered sink, at one reference width for 4 µA, left saturation at the far end of the linear range at the high point, where a millivolt of Vb is 1.5 % of gm. VCM 0.95 V brought it to 0.8 % but does not close the tail term, and a sink four reference widths wide brought it to 2.5 %. On SG13G2 the wide sink leaked enough at ff_hot with the pair off to spread Vb 3.3 times again, so ``steered_sink_scale`` is 4 on SKY130 and 1 on SG13G2.
4. In the SKY130 candidate the output common mode sat 47 mV below VCM at code 4, because the PMOS source of the 4-stage group had been solved over a width that crosses the step of its part count (24 µm, three parts of 8), where the current jumps. The sizer now solves each source group at a fixed part count; the common mode is within 1 mV of VCM at codes 1 and 4.

The design that went in: SKY130 VCM 0.9 V, tail 8 µA, steering ratio 4, floor 0.3, quad 2.24/4.5 µm, shifters 9/3 µm; SG13G2 tail 10 µA, steering ratio 5, floor 0.35, quad 1.88/3 µm, shifters 6/2 µm. The sizer's figures are in the closing note of this repair and in ``sizing.json``.

The study. ``make tuning-mismatch`` runs the gm bench on 300 samples at tt on each kit's schematic and writes ``doc/tuning_mismatch.md`` with ``python -m paltrim.tuning``: the failed runs, the least, first-percentile and median tuning ratio, each sample below 4 or with a sign change, and the measured sigma of Vb at the low point, read from each sample's gm at code 16 with K·A from the run without mismatch, against the prediction (within 25 %). The counts are a score, not a gate. ``test_offset.py`` holds the reading with runs written for the test: the least ratio and the flipped sample in both orders, a garbled, short or missing run, a missing run without mismatch, and agreement just inside and past 25 %.

What it changed elsewhere. Under the inverted K function the SG13G2 quad (now W/L 0.63) loses its strong-inversion margin too, so ``sizer_k_inverted`` is a command fault on the size step on both kits, and its listed miss is gone from the pending list (D9, R5). Since the low point moved to 0.38 V, points of the SG13G2 gm and ac sweeps took dynamic gmin stepping from the sizer's start (1 and 14 in pytest at commit 912e9cc); in pytest at commit cfa2968 none does. The ``.ac`` points that hold the gm bench, solved from that start at ngspice's defaults, now stop 2.6e-4 off it at the high Vctrl point (4e-6 from scratch), a listed miss of ``test_bench_starts.py``. The CMFB loop break and the bench's reading now part by 4.4° at code 31, the low point and tt (the bench the lower), against the 3° that ``test_ac_second.py`` allows: a listed miss, since VCM also drives the steering pair (R3).

Span of targets
---------------

The finding: at commit 962c986 a copy of either kit's design file with nothing changed but ``gm_c16``, or with IBIAS scaled with it, was refused at every target tried (halved, doubled, four times; 2.5 times on SG13G2), two of them by inner solvers that named neither the target nor the choice to change.

What moved into the sizer. The tail is ``tail_per_quad_gm`` times the quad's gm at code 16, the target times N/16, in place of a fixed share of IBIAS. The quad is ``quad_width`` wide at ``quad_length`` for each part; the sizer counts it in parts of that width at their own current density, takes more input units N where the count falls under 0.9 of a part, and draws a larger count as whole parts of 0.9 to 1.02 chosen widths, up to 32. The level shifters, their sinks and the steering devices scale with the quad's gate area in quarter steps. The unit is held to a mirror-node pole estimate of 16 MHz (R10), and each unit count is tried in turn where that pole refuses. A buffer device narrower than the kit allows keeps its W/L at a longer channel, and every device below the kit's least size is refused naming its role. The design files' own targets size exactly as before on both kits (``sizing.json`` compared field by field with that of commit ecd1eb3, ``make build``), so the sign-off figures stand.

Attempts, in order:

1. A quad of one part whose width follows the target. Wider single quads carry about 10 % less current for each µm on SKY130, and at half the target, with N raised to 7, the tail term at ss_cold and the low Vctrl point fell to −6 mV; at 0.9 times, −7 mV. The quad is since counted in chosen widths at their own density.
2. Parts of one to two chosen widths at a part count estimated from one part's K: the tail term lost the same millivolts at part widths above the chosen one, and the estimate missed whole counts at two to four times on SG13G2. The part width is since kept at 0.9 to 1.02 of the chosen one, with N as the fine step.
3. A level-shifter scale that tracked the quad's width exactly: a scale a hair over 1 drew the 32 µm copies as five parts instead of four and moved Vb by 0.9 %, so the default sizing changed. The scale is since taken in quarter steps.
4. Extending the mismatch data to 8 µm wide units for the high end: the SG13G2 tables run failed on a PMOS point at 8/8 µm in weak inversion (dynamic gmin and source stepping failed, transient operating point), so the data was left as it is.

The spans (``make span``, commits c8b17cf and 2025724, alike): SKY130 0.872 to 33.2 µS at gm_c16, 38.1 times, and 0.993 to 33.2 µS, 33.4 times, since the filter-connection repair (``python -m paltrim span --kit sky130 --bench`` at commits 2e839d6, cfa2968, 2727d9e and d67a7d9, alike), and 1.6 to 34.7 µS, 21.7 times, since the trims of at least 0.6 of a unit (commit dba4b77), whose one-unit group's main source falls under the kit's least width below it; SG13G2 1.90 to 12.3 µS, 6.4 times, under the factor of 10 that the span work asked for and on the pending list. Below both spans the mirror node's pole refuses, because the unit current follows the target while the unit's matching sets its gate area; above them the unit's current outgrows the mismatch data's sizes with room for its cascode. The gm bench at tt on the schematic of the least, a middle and the greatest target gave pred rows of 6.59, 7.85 and 8.31 % on SKY130 (6.86, 7.85 and 8.31 % at commits 2e839d6 and cfa2968, 6.42, 7.39 and 7.87 % with the tail clamp at 2727d9e, 6.26, 7.23 and 7.72 % with the CMFB's sense share at d67a7d9) and at most 2.21, 2.45 and 5.38 % on SG13G2, each within 15 % (``doc/sizing_span_KIT.md``). Only the gm bench was run at those targets: the lin, ac and noise benches and the mismatch samples were not, so the other rows are proven at the design files' own targets alone.

Checks. ``test_span.py`` sizes and confirms one second target of each kit (SKY130 at 6.4 µS; SG13G2 as the gm range 0.12 to 14 µS), sizes the first refused target beyond each end of each span and holds its message to the target, the term and the span, holds the span records to the design files' choices and the README to the records, the unit-count and part rules just past each limit, the pole estimate to its formula, and the gate area to a sum over the written netlist's transistors. That sum found the sizer's count leaving out the input units, which the first span reports carried. ``test_sizing_file.py`` runs the netlist step on a sizing with each kind of fault of ``tests/cases/sizing/`` and holds the earlier netlist in place. The whole of pytest took 305 s on two cores (``taskset -c 0,1``, two workers, the tree of commit c8b17cf with the span reports of ``make span``), over the plan's 240 s. Of the 546 s that its tests took in all, ``test_bench_starts.py`` took 218 s (the SG13G2 gm and ac sweeps against ``.ac`` points at every state, which it was before this work) and the span tests 45 s; the pytest step of the ``.ci/run`` of commit 912e9cc took 268 s. The time stood on the pending list as ``paltrim:pytest_time`` until the mirror array work moved the full bench-start sweep out of pytest (R17).

Mirror array
------------

The cell ``mirror_array`` (SKY130) holds the N input units and the 31 output units of each mirror as unit stages in a 6 x 15 array, G1 in the even columns and G2 at the point reflection of each G1 unit, with 22 dummies inside, a ring of 46 dummies and a closed p-tap guard ring; the group devices and inverters sit in rows above and below it. Even counts from 2 to 16 were weighed by the side of the square that the array and its ring fit: 6 columns of 15 rows need 63.75 um and 8 columns of 10 rows 74.8 um, while 2 and 4 columns could not centre the large groups in the rows tried. Each mirror's columns lie half a pitch to one side of the centre, so its large groups are centred only with dummies on its far side, which is why the array holds 22 of them besides the ring.

The structure check reads the GDS with KLayout's extraction, names every group by the code bit of the switch on its cascode-gate line, and finds the ring positions from the grid of unit devices, so it depends on nothing that the generator records about itself. Its faults: ``guard_ring_missing`` and ``dummies_missing`` are patches on the generator, each built by the layout step alone, and each fails the check by its output (``no closed ring of tap diffusion`` and ``dummy ring: row``). Both were tried on a patched copy first, and both passed in ``signoff run signoff/ota_sky130.toml`` at commit 8e829c9, where drc, lvs and pex passed on the array and ``msb_group_halved``, whose build now reruns the layout too, still failed ``gm_ratio`` and ``gm_dnl``. Under that patch the array is 6 x 12 with B4 at 8 units, and the check passes it against its own patched group table.

``make characterise`` simulates the extracted array at every corner beside its schematic, with an ideal gate drive from the input units and an ideal reference. At commit e00bc95 with the array work (the netlist and layout of commit 750dad5) the ratio of code 31 to code 1 was 30.99992 at worst (tt_cold) against 30.99986 on the schematic, the DNL 3.35e-3 LSB at worst (ff_hot) against 3.37e-3, and the extracted currents moved from the schematic's by 0.235 % at most (ss_cold).

D10 stays open: the cut on the shared cascode-gate line of G1's one-unit group is a fault of the whole OTA's layout, which is not drawn yet.

Cells checked by sign-off
-------------------------

The cells that exist now are checked by ``signoff run signoff/ota_sky130.toml``: ``unit_stage``, ``unit_tile``, ``primitives`` and ``mirror_array`` pass drc, lvs and pex. The OTA has a schematic on both kits, on which ``signoff run`` measures every binding row with the gm, lin, ac and noise benches, and no layout yet.
