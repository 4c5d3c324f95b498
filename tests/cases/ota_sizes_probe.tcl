MB   {kind nfet w 4 l 1 m 2}
M0A  {kind nfet w 4 l 1 m 6}
M0B  {kind nfet w 4 l 1 m 6}
RD   {kind xres w 5.73 l 8}
M1A  {kind nfet w 5 l 0.5 m 4}
M1B  {kind nfet w 5 l 0.5 m 4}
MD1  {kind nfet w 5 l 0.5 m 4}
M3A  {kind pfet w 2 l 0.35 m 4}
M3B  {kind pfet w 2 l 0.35 m 4}
R1A  {kind xres w 0.35 l 70}
R1B  {kind xres w 0.35 l 70}
CMA  {kind mim w 5 l 5 m 1}
CMB  {kind mim w 5 l 5 m 1}
M5A  {kind pfet w 4 l 0.35 m 16}
M5B  {kind pfet w 4 l 0.35 m 16}
M4A  {kind pfet w 4 l 0.35 m 4}
M4B  {kind pfet w 4 l 0.35 m 4}
M14A {kind nfet w 1 l 0.5 m 2}
M14B {kind nfet w 1 l 0.5 m 2}
M15A {kind nfet w 1 l 0.5 m 4}
M15B {kind nfet w 1 l 0.5 m 4}
M6A  {kind nfet w 4 l 0.5 m 8}
M6B  {kind nfet w 4 l 0.5 m 8}
RZA  {kind xres w 1.41 l 1.5}
RZB  {kind xres w 1.41 l 1.5}
CCA  {kind mim w 14 l 14 m 1}
CCB  {kind mim w 14 l 14 m 1}
CSA  {kind mim w 10 l 10 m 1}
CSB  {kind mim w 10 l 10 m 1}
RCA  {kind xres w 0.35 l 35}
RCB  {kind xres w 0.35 l 35}
M9   {kind nfet w 4 l 1 m 4}
M7   {kind nfet w 4 l 0.5 m 2}
M8   {kind nfet w 4 l 0.5 m 2}
M10  {kind pfet w 2 l 0.5 m 1}
M11  {kind pfet w 2 l 0.5 m 1}
M12  {kind pfet w 2 l 0.5 m 1}
M13  {kind nfet w 4 l 0.5 m 2}
