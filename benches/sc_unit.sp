* sc_unit characterisation: differential admittance at 5 GHz, bias settling and turn-on
* The dollar placeholders are filled by chukar/measure/sc_unit.py for each cell,
* netlist and corner. BN is driven at the inverted bit level, as the bank's
* bit driver will drive it.

$header
.include $netlist

* the tank nodes sit at a fixed common mode, so the MIM tops are AC ground
* for the transient and driven differentially for the admittance
XU P N B BN VSS $cell
VGND VSS 0 0
VP P 0 DC 0.6 AC 0.5
VN N 0 DC 0.6 AC 0.5 180
VB B 0 DC 0 PULSE(0 $vdd 1n 20p 20p 30n 60n)
VBN BN 0 DC $vdd PULSE($vdd 0 1n 20p 20p 30n 60n)

.control
let omega = 2*pi*5e9

* switch on
alter VB dc = $vdd
alter VBN dc = 0
op
ac lin 1 5e9 5e9
let y = -i(vp) / (v(p) - v(n))
let con = imag(y) / omega
let qon = imag(y) / real(y)
print con qon

* switch off
alter VB dc = 0
alter VBN dc = $vdd
op
ac lin 1 5e9 5e9
let y = -i(vp) / (v(p) - v(n))
let coff = imag(y) / omega
let qoff = imag(y) / real(y)
print coff qoff

* bit rises at 1 ns: TP falls from VDD, and the switch conducts once TP is
* below the conduct level; bit falls at 31 ns and TP rises again
$transient
.endc
.end
