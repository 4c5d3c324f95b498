# Probe sizes with every m doubled, longer resistors and 20 um capacitors
MB   {kind nfet w 4 l 1 m 4}
M0A  {kind nfet w 4 l 1 m 6}
M0B  {kind nfet w 4 l 1 m 6}
RD   {kind xres w 5.73 l 8}
M1A  {kind nfet w 5 l 0.5 m 8}
M1B  {kind nfet w 5 l 0.5 m 8}
MD1  {kind nfet w 5 l 0.5 m 8}
M3A  {kind pfet w 2 l 0.35 m 8}
M3B  {kind pfet w 2 l 0.35 m 8}
R1A  {kind xres w 0.69 l 140}
R1B  {kind xres w 0.69 l 140}
CMA  {kind mim w 5 l 5 m 1}
CMB  {kind mim w 5 l 5 m 1}
M5A  {kind pfet w 4 l 0.35 m 32}
M5B  {kind pfet w 4 l 0.35 m 32}
M4A  {kind pfet w 4 l 0.35 m 8}
M4B  {kind pfet w 4 l 0.35 m 8}
M14A {kind nfet w 1 l 0.5 m 2}
M14B {kind nfet w 1 l 0.5 m 2}
M15A {kind nfet w 1 l 0.5 m 4}
M15B {kind nfet w 1 l 0.5 m 4}
M6A  {kind nfet w 4 l 0.5 m 16}
M6B  {kind nfet w 4 l 0.5 m 16}
RZA  {kind xres w 2.85 l 4}
RZB  {kind xres w 2.85 l 4}
CCA  {kind mim w 20 l 20 m 1}
CCB  {kind mim w 20 l 20 m 1}
CSA  {kind mim w 10 l 10 m 1}
CSB  {kind mim w 10 l 10 m 1}
RCA  {kind xres w 0.35 l 70}
RCB  {kind xres w 0.35 l 70}
M9   {kind nfet w 4 l 1 m 8}
M7   {kind nfet w 4 l 0.5 m 4}
M8   {kind nfet w 4 l 0.5 m 4}
M10  {kind pfet w 2 l 0.5 m 2}
M11  {kind pfet w 2 l 0.5 m 2}
M12  {kind pfet w 2 l 0.5 m 2}
M13  {kind nfet w 4 l 0.5 m 4}
