* Linear stand-in for the op-amp: two transconductor stages with fixed input capacitance
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBN
RBIAS IBN VSS 10k
CIP INP VSS 0.3p
CIN INN VSS 0.3p
G1P VCM X1P INP INN 100u
G1N VCM X1N INN INP 100u
R1P X1P VCM 1Meg
R1N X1N VCM 1Meg
C1P X1P VCM 1p
C1N X1N VCM 1p
G2P VCM OUTP X1P X1N 2m
G2N VCM OUTN X1N X1P 2m
R2P OUTP VCM 20k
R2N OUTN VCM 20k
C2P OUTP VCM 0.4p
C2N OUTN VCM 0.4p
.ends ota
