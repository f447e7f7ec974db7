* noise bench body, shared by the kits

* supply, bias, code 16 and the nominal Vctrl point
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias ib 0 {ibias}
Vctrl vctrl 0 {vctrl_nom}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 {vdd}

* differential input around VCM, CMFB loop closed with 1 pF from each output to ground
Vid vid 0 dc 0 ac 1
Einp inp vcm vid 0 0.5
Einn inn vcm vid 0 -0.5
Xdut vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota
Cp outp 0 1p
Cn outn 0 1p
.nodeset v(outp)={vcm} v(outn)={vcm}

.control
set num_threads=1
set numdgt=10

* solve every operating point to 1e-5, as in the gm bench
option reltol=1e-5 abstol=1e-12

* refer the differential output noise at 500 kHz to Vid
noise v(outp, outn) vid lin 1 500k 500k
setplot noise1
let density = inoise_spectrum
if density le 0
  echo "Error: no input-referred noise at 500 kHz"
  quit 1
end
let vn_500k_nv = density * 1e9
print vn_500k_nv
.endc
