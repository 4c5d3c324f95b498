* the schematic's first device with a resistor line that lacks its value, which ngspice drops
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBN
XM1 OUTP INP IBN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
XM2 OUTN INN IBN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
R1 OUTP OUTN
.ends
