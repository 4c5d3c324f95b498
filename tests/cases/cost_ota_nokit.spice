* the op-amp built from a transistor model that no kit here provides
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBN
XM1 OUTP INP IBN VSS nokit_nfet L=0.5 W=2
XM2 OUTN INN IBN VSS nokit_nfet L=0.5 W=2
.ends
