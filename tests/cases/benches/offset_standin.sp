* Behavioural OTA stand-in for the offset bench tests

* Test fixture only. The current gm times (V(INP) - V(INN) - offset) leaves OUTP and enters OUTN, and
* common leaves both, so that the offset bench reads offset. The offset adds ctrl times VCTRL less VCM and
* step times the code that B0 to B4 give. IBIAS draws its current from VDD through rbias.
.subckt ota_with_array VDD VSS INP INN OUTP OUTN VCM VCTRL IBIAS B0 B1 B2 B3 B4 gm=3.2e-6 offset=0 common=0 ctrl=0 step=0
Bcode code VSS V = (V(B0) + 2 * V(B1) + 4 * V(B2) + 8 * V(B3) + 16 * V(B4)) / {vdd}
Rcode code VSS 1G
Bp VSS OUTP I = gm * (V(INP, INN) - offset - ctrl * V(VCTRL, VCM) - step * V(code)) + common
Bn VSS OUTN I = -gm * (V(INP, INN) - offset - ctrl * V(VCTRL, VCM) - step * V(code)) + common
Rinp INP VSS 1G
Rinn INN VSS 1G
Rbias VDD IBIAS 100k
.ends ota_with_array
