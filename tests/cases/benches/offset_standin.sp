* Behavioural OTA stand-in for the offset bench tests

* Test fixture only. The current gm times (V(INP) - V(INN) - offset) leaves OUTP and enters OUTN, and
* common leaves both, so that the offset bench reads offset. IBIAS draws its current from VDD through rbias.
.subckt ota_with_array VDD VSS INP INN OUTP OUTN VCM VCTRL IBIAS B0 B1 B2 B3 B4 gm=3.2e-6 offset=0 common=0
Bp VSS OUTP I = gm * (V(INP, INN) - offset) + common
Bn VSS OUTN I = -gm * (V(INP, INN) - offset) + common
Rinp INP VSS 1G
Rinn INN VSS 1G
Rbias VDD IBIAS 100k
.ends ota_with_array
