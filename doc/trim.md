# Trim study

The trim study follows the biquad example of "A Field Programmable Analog Array for CMOS Continuous-Time OTA-C Filter Applications" (Section VI-B). Two band-pass sections at 500 kHz with Q = 2 are cascaded, each built from four instances of the sized OTA, and all OTAs share VCTRL. The calibration routine picks the mirror code from the sizer's model, then searches VCTRL on the simulated response inside one ngspice process per corner, with at most 8 steps. When the search reaches an end of the Vctrl range, it moves one code and searches again. The study is not built yet, and it stands on the pending list as `paltrim:trim_study`.

## Capacitors of a section

Every output line of a section has a capacitor to ground, and none is placed across an output pair. Each line carries at least 1 pF for every OTA output joined at it. A capacitor across a pair carries no common-mode current, so the CMFB loop of each OTA would see only the wiring parasitics (about 0.2 pF). Its unity-gain frequency would then rise about six times above the one proved by the `cmfb_phase_margin` row, which is measured with 1 pF on each output, and the loop would oscillate. Where n OTA outputs meet at a line, their n CMFB loops act on that line together, so the capacitance grows with n to keep the same loop gain over C.

A grounded pair of capacitors C gives a differential capacitance of C/2, which the code choice from the sizer's model must use.

## Common-mode step

The study includes a common-mode step transient of the whole filter at each corner: VCM is stepped by 50 mV with the differential input at rest, and the common mode of every output line must settle to the new VCM without sustained ringing. The f0 search cannot show a common-mode oscillation, because it reads a small-signal differential response. The transient stands on the pending list as `paltrim:trim_study:cm_step` until it is built.
