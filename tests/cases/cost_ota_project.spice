* ota, extracted by the project
* the op-amp as signoff writes it when the configuration names the project's own netlist
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBN
XM1 OUTP INP tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=4 m=4
.ends
