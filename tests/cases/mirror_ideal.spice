* ideal mirror for the bench test: 0.5 V on IREF at 50 uA, 2 mS from
* IREF to a TAIL current of 1 mA, VBN 1.8 times IREF, 12 kohm on VDD and
* 1 uS more from VDD for each volt on EN
.subckt tail_mirror IREF EN TAIL VBN VDD VSS
RREF IREF VSS 10k
GT TAIL VSS IREF VSS 2m
EVB VBN VSS IREF VSS 1.8
RDD VDD VSS 12k
GEN VDD VSS EN VSS 1u
.ends tail_mirror
