* mirror array: output current of both mirrors at every code (sky130)
.include $ROOT/build/sky130/bench.params

* The OTA's .nodeset line in bench.params names nets that the array does not have, and ngspice
* warns and ignores it. Every point below is solved from scratch, and without the start on the
* mirror inputs every point of the extracted array took dynamic gmin stepping.
.nodeset v(a1)={array_gate} v(a2)={array_gate} v(d1)={array_drain} v(d2)={array_drain}

* bring the parameters into the control block
.csparam vsupply = {vdd}
.csparam drain_target = {array_drain}

* supply and cascode biases
Vdd vdd 0 {vdd}
Vcasc vcasc 0 {array_vcasc}
Vcasc_top vcasc_top 0 {array_vcasc_top}

* Feed each mirror input with N unit currents, and servo its gate so that the input units' drains
* sit at the sized drain voltage. The servo draws no current, so the units carry exactly the reference.
Vdrain drain 0 {array_drain}
Iref1 vdd d1 {array_inputs * array_iunit}
Iref2 vdd d2 {array_inputs * array_iunit}
Egate1 a1 0 d1 drain 1e6
Egate2 a2 0 d2 drain 1e6

* hold the outputs at VCM; each source carries the current of its mirror
Voutp outp 0 {vcm}
Voutn outn 0 {vcm}

* decode the code into B0 to B4
Vcode code 0 1
.func bit_of(c, k) = floor((c + 0.5) / pow(2, k)) - 2 * floor((c + 0.5) / pow(2, k + 1))
Bb0 b0 0 V = {vdd} * bit_of(v(code), 0)
Bb1 b1 0 V = {vdd} * bit_of(v(code), 1)
Bb2 b2 0 V = {vdd} * bit_of(v(code), 2)
Bb3 b3 0 V = {vdd} * bit_of(v(code), 3)
Bb4 b4 0 V = {vdd} * bit_of(v(code), 4)

Xdut vdd 0 a1 a2 d1 d2 outp outn vcasc vcasc_top b0 b1 b2 b3 b4 mirror_array

.control
set num_threads=1
set numdgt=10

* Solve every point to reltol 1e-6. At 1e-5 the DNL of the extracted array at ss_hot, about
* 1e-4 LSB, moved by 7 % with the start point, while at 1e-6 and 1e-7 it agreed to ten digits.
option reltol=1e-6 abstol=1e-12

* sweep the code; under HSPICE compatibility every point is solved from scratch
dc vcode 1 31 1
let points = length(v(code))
if points ne 31
  echo "Error: the code sweep gave $&points points, not 31"
  quit 1
end

* stop unless the bits spell the code and both servos hold their drains
let decoded = (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4)) / vsupply
if vecmax(abs(decoded - v(code))) gt 1e-6
  echo "Error: the decoded bits differ from the code"
  quit 1
end
let drain_error = vecmax(abs(v(d1) - drain_target))
let other_error = vecmax(abs(v(d2) - drain_target))
if other_error gt drain_error
  let drain_error = other_error
end
if drain_error gt 1e-4
  echo "Error: a mirror input misses its drain voltage by $&drain_error V"
  quit 1
end

* keep the currents in uA in the constants plot
let outp_all = -i(voutp) * 1e6
let outn_all = -i(voutn) * 1e6
set sweep_plot = $curplot
setplot const
let outp_all = {$sweep_plot}.outp_all
let outn_all = {$sweep_plot}.outn_all
destroy $sweep_plot

* current, ratio to code 1, ratio 31 to 1 and DNL of each mirror, the DNL as the gm bench takes it
foreach side outp outn
  let current = {$side}_all
  if vecmin(current) le 0
    echo "Error: $side carries no current at some code"
    quit 1
  end
  let index = 0
  while index lt 31
    let code = index + 1
    set name = {$side}_ua_c$&code
    let $name = current[index]
    print $name
    set name = {$side}_ratio_c$&code
    let $name = current[index] / current[0]
    print $name
    let index = index + 1
  end
  let rise = current[1,30] - current[0,29]
  let lsb = (current[30] - current[0]) / 30
  set name = {$side}_ratio_31_1
  let $name = current[30] / current[0]
  print $name
  set name = {$side}_dnl_lsb
  let $name = vecmax(abs(rise - lsb)) / abs(lsb)
  print $name
end
.endc
