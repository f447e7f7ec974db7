Second review of the plan
=========================

These cases were found by reading the plan and the specification. Each entry says what was found, how it was judged and where the project now carries the fix.

Filter capacitors give the CMFB no common-mode load
---------------------------------------------------

The plan builds each filter section from four OTAs and two MIM capacitors, which means one capacitor across each differential state-node pair. Such a capacitor passes no common-mode current, so in the filter every CMFB loop is loaded only by parasitics, near 0.2 pF, while the ``cmfb_phase_margin`` row proves the loop with 1 pF from each output to ground. With two equal higher poles, the loop's gain over C rises about six times and the loop oscillates. Neither ``cmfb_phase_margin`` nor ``trim_f0`` would show it, because the trim search reads a small-signal differential response.

The case holds for the plan. The filter and its CMFB are not built yet, so nothing was simulated. The trim study's description (``docs/trim.md``) now requires a grounded capacitor on every output line, at least 1 pF for each OTA output joined at it, and a common-mode step transient of the filter at each corner. The transient stands on the pending list as ``paltrim:trim_study:cm_step``.
