* op-amp stand-in whose .subckt line is missing
RBIAS IBN VSS 10k
G1P VCM X1P INP INN 100u
G1N VCM X1N INN INP 100u
R1P X1P VCM 1Meg
R1N X1N VCM 1Meg
G2P VCM OUTP X1P X1N 2m
G2N VCM OUTN X1N X1P 2m
R2P OUTP VCM 20k
R2N OUTN VCM 20k
.ends ota
