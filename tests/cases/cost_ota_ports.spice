* the op-amp with its two inputs swapped in the port list
.subckt ota VDD VSS INN INP OUTP OUTN VCM IBN
XM1 OUTP INP tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=4 m=4
.ends
