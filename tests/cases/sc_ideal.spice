* sc_ideal: ideal stand-in of a switched-capacitor unit, for the bench's own test
* 10 fF per side, 2 fF on each terminal, a 100 ohm switch, a 1 Mohm bias
* resistor from each terminal to BN and a 500 kohm pull-down, so every figure
* of the bench has a closed form. The switches are behavioural resistors,
* because ngspice keeps a voltage-controlled switch open in an AC analysis.
.subckt sc_ideal P N B BN VSS
CP P TP 10f
CN N TN 10f
CTP TP VSS 2f
CTN TN VSS 2f
RSW TP TN r = 'v(B) > 0.6 ? 100 : 1e15'
RDP TP VSS r = 'v(B) > 0.6 ? 500k : 1e15'
RDN TN VSS r = 'v(B) > 0.6 ? 500k : 1e15'
RBP TP BN 1meg
RBN TN BN 1meg
.ends sc_ideal
