Design review record
====================

The plan was read against the specification in three reviews. The first named its findings D1 to D13, the second added R1 and the third R2 to R6. This record gives, for each finding, the test or run that covers it now, or says that it is open and which step of the plan's order of work will cover it. The steps are: 1 primitives and the unit output stage, 2 the simulation runner, device tables and mismatch data, 3 the sizer, the whole-OTA netlist and the gm and lin benches, 4 the ac and noise benches, 5 the SKY130 layout with its structure check and faults, 6 the SG13G2 layout, 7 the trim study, 8 the studies and later releases.

The tests named here live in ``tests/``. ``make test`` runs all of them after ``make`` has built the tables of both kits, and ``.ci/run`` runs ``make test`` on a clean clone.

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
     - Open. The headroom budget at ss_cold and ff_hot in the sizer, and the lin bench at ss_cold on the schematic before any layout (step 3).
   * - D2
     - The quad in weak inversion is linear only to about ±15 mV
     - Open. Strong-inversion sizing of the quad with M3 and M4 on at 150 mV, checked in the headroom budget (step 3).
   * - D3
     - The Vb prediction ignores the body effect
     - Partly. The tables carry a Vsb axis (0 to 1.2 V on SKY130, 0 to 0.8 V on SG13G2). ``test_tables.py::test_threshold_rises_with_source_bulk_voltage`` shows the threshold of both device types rising over that axis on both kits, and ``test_table_point_against_direct_measurement`` compares a table point at a Vsb above zero with a measurement at the device terminals. The Vb prediction that uses the axis comes with the sizer (step 3).
   * - D4
     - The CI budget was over the limit before install and build
     - Partly. ``make test`` depends on the build, and ``.ci/run`` prints each step's wall time, the tables step with its count of ngspice runs. The budget is measured with ``taskset -c 0,1 bash .ci/run`` on a clean clone and given in the closing note of each issue. The two ``signoff run`` side by side wait for the SG13G2 sign-off configuration (step 6).
   * - D5
     - Stepping codes with ``alterparam`` and ``reset`` is too slow
     - Open. B0 to B4 and VCTRL as sources stepped with ``alter``, and gm from an operating point and a low-frequency ``.ac`` point (step 3).
   * - D6
     - A 1:1 mirror input puts the code-31 current near three times the stretch row
     - Open. The mirror input of N unit devices and the current budget at the ff corners (step 3).
   * - D7
     - A tail current set from an absolute VCTRL spreads about 10 times over corners
     - Open. The IBIAS-derived tail share and the Vctrl points chosen with ss_cold and ff_hot in view (step 3).
   * - D8
     - Mismatch data at one bias and 3 σ sizing miss the 40-sample row
     - Partly. ``mismatch.json`` holds the sigma of ΔI/I and of ΔVgs against W, L and three gm/ID levels from 6 to 24 /V, for both device types, with its sample count and 95 % interval. ``test_mismatch.py`` checks its coverage, the area law between two lengths, the current spread against the one that the Vgs spread predicts at every point, and one point against the unit stage's ``make mismatch`` figure. The unit sized at 3.7 σ with a sizer test comes with the sizer (step 3).
   * - D9
     - The inverted-W/L fault could not fail the pred rows
     - Open. One K function for sizing and prediction, and the fault's two entries (steps 3 and 5).
   * - D10
     - Cutting one cascode gate leaves a floating node
     - Partly. The floating-gate probe of the review is ``tests/cases/spice/floating_gate.cir``, and ``test_spice.py::test_floating_gate_fails`` shows that the runner refuses it with all four log messages. The cut on the shared cascode-gate line of G1's one-stage group comes with the faults (step 5).
   * - D11
     - ngspice exits 0 after failed convergence
     - Covered. ``paltrim/spice.py`` reads the log of every run and fails on a singular matrix, failed gmin or source stepping, a transient operating point, an error line, a non-zero exit status, a missing or non-finite vector and a plot that its analysis did not leave. ``test_spice.py`` runs a deck in ``tests/cases/spice/`` for each of these, two of which show their message alone, and one good run.
   * - D12
     - One shared deck cannot find its kit's parameters
     - Open. Short decks for each configuration that include ``build/KIT/bench.params`` (step 3).
   * - D13
     - Supply current and CMFB stability were measured where they cannot be seen
     - Open. The ac bench with the CMFB loop closed (step 4). The filter sections must also load the CMFB in common mode (R1).
   * - R1
     - The filter's capacitors give the CMFB loops no common-mode load
     - Open, and it holds for the plan. See the next section.
   * - R2
     - A tail that follows Vb cannot hold linearity and headroom at ss_cold
     - Open. The IBIAS-derived tail, the budget at both Vctrl ends and the lin bench with the sizer (step 3).
   * - R3
     - The CMFB loop cannot be broken in the extracted cell
     - Open. The phase margin read at the VCM port as T = H/(1 − H), with a test against a true loop break in a test-only schematic (step 4).
   * - R4
     - Tables without a width axis mislead the sizer
     - Partly. W is a table axis (seven widths from the kit minimum to 8 µm, interpolated in 1/W), and the mismatch data span W and L separately. ``test_tables.py::test_width_axis_resolves_current_density`` shows a 1 µm SKY130 pfet carrying 36 % more current per width than a 4 µm one at the same Vgs, ``test_table_point_against_direct_measurement`` takes its point between grid points in W and L, and ``test_mismatch.py::test_narrow_device_matches_worse_than_its_area`` finds 2.97 mV for a 0.42/8 µm nfet against 2.00 mV for a 2/1.68 µm one of the same area. The sizer's mismatch run at the drawn size comes with the sizer (step 3).
   * - R5
     - The inverted-K fault stops at the headroom budget
     - Open. The command fault on the size step and the second entry on a fixed quad (steps 3 and 5).
   * - R6
     - Fault builds would remake the tables
     - Covered. The tables of each kit depend only on ``paltrim/tables.py``, ``paltrim/mismatch.py``, ``paltrim/spice.py``, ``paltrim/lookup.py``, the kit loader ``paltrim/kit.py`` and the kit file. ``test_make.py`` touches every other file under ``paltrim/``, the design file and ``pyproject.toml`` and finds no table run in ``make -n``, and finds one after touching each table source.

Filter capacitors give the CMFB no common-mode load (R1)
--------------------------------------------------------

The plan builds each filter section from four OTAs and two MIM capacitors, which means one capacitor across each differential state-node pair. Such a capacitor passes no common-mode current, so in the filter every CMFB loop is loaded only by parasitics, near 0.2 pF, while the ``cmfb_phase_margin`` row proves the loop with 1 pF from each output to ground. With two equal higher poles, the loop's gain over C rises about six times and the loop oscillates. Neither ``cmfb_phase_margin`` nor ``trim_f0`` would show it, because the trim search reads a small-signal differential response.

The case holds for the plan. The filter and its CMFB are not built yet, so nothing was simulated. The trim study's description (``doc/trim.md``) requires a grounded capacitor on every output line, at least 1 pF for each OTA output joined at it, and a common-mode step transient of the filter at each corner. The transient stands on the pending list as ``paltrim:trim_study:cm_step``.

Cells checked by sign-off
-------------------------

The cells that exist now are checked by ``signoff run signoff/ota_sky130.toml``: ``unit_stage``, ``unit_tile`` and ``primitives`` pass drc, lvs and pex.
