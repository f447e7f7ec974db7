# Design review findings

The plan was read against the specification in the design review, which named its findings D1 to D13. This table gives, for each finding, the test or run that covers it now, or `open` with the step of the plan that will cover it. The steps are those of the plan's order of work: 1 primitives and the unit output stage, 2 tables and sizer, 3 netlists and benches, 4 the full SKY130 layout, 5 SG13G2, 6 structure check and faults, 7 trim study, 8 studies and later releases.

| ID | Finding | Covered by |
|---|---|---|
| D1 | The PMOS quad has no headroom with its gates at VDD/2 | open: the headroom budget at ss_cold and ff_hot in the sizer (step 2), and the lin bench at ss_cold on the schematic before any layout (step 3) |
| D2 | The quad in weak inversion is linear only to about ±15 mV | open: strong-inversion sizing of the quad with M3 and M4 on at 150 mV, checked in the headroom budget (step 2) |
| D3 | The Vb prediction ignores the body effect | open: the Vsb axis of the device tables, or one operating point of the bias cell (step 2) |
| D4 | The CI budget was over the limit before install and build | partly: `make test` depends on the build, and `.ci/run` prints each step's wall time (`scripts/timed`). The 2-core budget is measured with `taskset -c 0,1 bash .ci/run` on a clean clone, in the closing note of each issue. The two `signoff run` side by side are open until the SG13G2 configuration exists (step 5) |
| D5 | Stepping codes with `alterparam` and `reset` is too slow | open: B0 to B4 and VCTRL as sources stepped with `alter`, gm from an operating point and a low-frequency `.ac` point (step 3) |
| D6 | A 1:1 mirror input puts the code-31 current near three times the stretch row | open: the mirror input of N unit devices and the current budget at the ff corners (step 2) |
| D7 | A tail current set from an absolute VCTRL spreads about 10 times over corners | open: the IBIAS-derived tail share and the Vctrl points chosen with ss_cold and ff_hot in view (steps 2 and 3) |
| D8 | Mismatch data at one bias and 3 σ sizing miss the 40-sample row | open: mismatch tables against gate area and gm/ID, and the sizer test at 3.7 σ (step 2). Until then `make mismatch` measures the extracted unit stage over 300 samples at tt. Its 2.1 % for one unit at 0.25 uA is under the 2.4 % that 3.7 σ on the 15 to 16 step allows, after the mirror device was lengthened to 4 um (see the README) |
| D9 | The inverted-W/L fault could not fail the pred rows | open: one K function for sizing and prediction, and the fault's two entries (steps 2 and 6) |
| D10 | Cutting one cascode gate leaves a floating node | open: the cut on the shared cascode-gate line of G1's one-stage group, tried with `signoff sim` first (step 6). The unit stage keeps CASC as its own port, so the group line and its discharge switch can be drawn at the array level |
| D11 | ngspice exits 0 after failed convergence | open: `paltrim/spice.py`, which reads the log of every run, with a floating-node deck that must fail (step 2) |
| D12 | One shared deck cannot find its kit's parameters | open: short decks per configuration that include `build/KIT/bench.params` (step 3) |
| D13 | Supply current and CMFB stability were measured where they cannot be seen | open: the ac bench with the CMFB loop closed (step 3). The filter sections must also load the CMFB in common mode, which the second review added (see `doc/design_review.rst`) |

The cells that exist now are checked by `signoff run signoff/ota_sky130.toml`: `unit_stage`, `unit_tile` and `primitives` pass drc, lvs and pex.
