* ideal cross-coupled pair for the bench test: gm 1 mS each way,
* 10 fF on OUTP, 14 fF on OUTN and 3 fF across
.subckt xpair_p OUTP OUTN VDD
GP OUTP VDD OUTN VDD 1m
GN OUTN VDD OUTP VDD 1m
CP OUTP VDD 10f
CN OUTN VDD 14f
CX OUTP OUTN 3f
.ends xpair_p
