* Behavioural OTA stand-in for the filter-connection bench tests

* Test fixture only. Both outputs sit at VCM plus offset, a sine of amplitude swing at 250 kHz,
* a ramp of slope (V/s), ctrl times VCTRL less VCM and step times the code that B0 to B4 give, and
* OUTP half of split above that and OUTN half of it below, so that the test computes each figure in
* closed form. Each output sits behind rout, 1 mOhm unless a test sets it. IBIAS draws its current
* from VDD through rbias. It takes the name of the OTA subcircuit that the decks run.
.subckt ota_with_array VDD VSS INP INN OUTP OUTN VCM VCTRL IBIAS B0 B1 B2 B3 B4 offset=0 swing=0 slope=0 ctrl=0 step=0 split=0
+ rout=1m
Bcode code VSS V = (V(B0) + 2 * V(B1) + 4 * V(B2) + 8 * V(B3) + 16 * V(B4)) / {vdd}
Rcode code VSS 1G
Bp outp_source VSS V = V(VCM, VSS) + offset + swing * sin(2 * pi * 250e3 * time) + slope * time + ctrl * V(VCTRL, VCM) + step * V(code) + split / 2
Bn outn_source VSS V = V(VCM, VSS) + offset + swing * sin(2 * pi * 250e3 * time) + slope * time + ctrl * V(VCTRL, VCM) + step * V(code) - split / 2
Routp outp_source OUTP {rout}
Routn outn_source OUTN {rout}
Rinp INP VSS 1G
Rinn INN VSS 1G
Rbias VDD IBIAS 100k
.ends ota_with_array
