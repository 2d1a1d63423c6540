differential 5 GHz sine for the wrdata reader
* Run from this folder with: ngspice -b frequency_sine.cir
* v(outp) - v(outn) = 0.5 sin(2 pi 5e9 t + 36 deg) on a 0.6 V common mode
voutp outp 0 sin(0.6 0.25 5e9 0 0 36)
voutn outn 0 sin(0.6 -0.25 5e9 0 0 36)
rp outp 0 1k
rn outn 0 1k
.control
set num_threads=1
tran 2p 2.2n 0 2p
wrdata frequency_sine.dat v(outp) v(outn)
set wr_vecnames
wrdata frequency_sine_named.dat v(outp) v(outn)
.endc
.end
