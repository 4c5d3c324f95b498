* two transistors, a resistor and a wiring capacitor, written across continuation lines
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBN
XM1 OUTP INP tail VSS sky130_fd_pr__nfet_01v8
+ L=0.5 W=2 nf=1 mult=4 m=4
XM2 OUTN INN tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=4 m=4
XR1 OUTP OUTN VSS sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1 m=1
C1 OUTP VSS 1f
.ends
