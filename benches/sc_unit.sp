* sc_unit characterisation: differential admittance at 5 GHz and bias settling
* The dollar placeholders are filled by chukar/measure/sc_unit.py for each cell,
* netlist and corner.

$header
.include $netlist

* the tank nodes sit at a fixed common mode, so the MIM tops are AC ground
* for the settling run and driven differentially for the admittance
XU P N B VDD VSS $cell
VSUP VDD 0 $vdd
VGND VSS 0 0
VP P 0 DC 0.6 AC 0.5
VN N 0 DC 0.6 AC 0.5 180
VB B 0 DC $vdd PULSE($vdd 0 1n 20p 20p 60n 120n)

.control
let omega = 2*pi*5e9

* switch on
alter VB dc = $vdd
op
ac lin 1 5e9 5e9
let y = -i(vp) / (v(p) - v(n))
let con = imag(y) / omega
let qon = imag(y) / real(y)
print con qon

* switch off
alter VB dc = 0
op
ac lin 1 5e9 5e9
let y = -i(vp) / (v(p) - v(n))
let coff = imag(y) / omega
let qoff = imag(y) / real(y)
print coff qoff

* bit falls at 1 ns, terminals rise to VDD; bit rises at 61 ns, they fall
* (the run starts from the DC value of VB, so it is set back first)
alter VB dc = $vdd
tran 10p 120n
meas tran rise_s trig v(b) val=$half fall=1 targ v(xu.tp) val=$rise63 rise=1
meas tran fall_s trig v(b) val=$half rise=1 targ v(xu.tp) val=$fall63 fall=1
.endc
.end
