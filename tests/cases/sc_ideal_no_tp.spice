* sc_ideal without a node tp, for the bench test of a missing probe
.subckt sc_ideal P N B BN VSS
CP P TQ 10f
CN N TN 10f
CTQ TQ VSS 2f
CTN TN VSS 2f
RSW TQ TN r = 'v(B) > 0.6 ? 100 : 1e15'
RDP TQ VSS r = 'v(B) > 0.6 ? 500k : 1e15'
RDN TN VSS r = 'v(B) > 0.6 ? 500k : 1e15'
RBP TQ BN 1meg
RBN TN BN 1meg
.ends sc_ideal
