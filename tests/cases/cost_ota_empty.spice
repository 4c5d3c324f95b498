* the op-amp with wiring capacitance only
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBN
C1 OUTP VSS 1f
.ends
