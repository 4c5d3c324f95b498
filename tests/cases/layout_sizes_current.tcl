# Op-amp sizes at which the layout's wiring capacitance is compared
MB   {kind nfet w 3.73 l 1 m 6}
M0   {kind nfet w 3.73 l 1 m 30}
M1A  {kind nfet w 4.6 l 0.35 m 48}
M1B  {kind nfet w 4.6 l 0.35 m 48}
MD1  {kind nfet w 4.6 l 0.35 m 8}
M3A  {kind pfet w 3.47 l 0.35 m 4}
M3B  {kind pfet w 3.47 l 0.35 m 4}
R1A  {kind xres w 0.35 l 73.31}
R1B  {kind xres w 0.35 l 73.31}
M5A  {kind pfet w 3.47 l 0.35 m 20}
M5B  {kind pfet w 3.47 l 0.35 m 20}
M6A  {kind nfet w 2.2 l 0.5 m 10}
M6B  {kind nfet w 2.2 l 0.5 m 10}
RZA  {kind xres w 5.73 l 6.72}
RZB  {kind xres w 5.73 l 6.72}
CCA  {kind mim w 18.11 l 18.11 m 1}
CCB  {kind mim w 18.11 l 18.11 m 1}
CSA  {kind mim w 10 l 10 m 1}
CSB  {kind mim w 10 l 10 m 1}
RCA  {kind xres w 0.35 l 27.14}
RCB  {kind xres w 0.35 l 27.14}
M9   {kind nfet w 3.73 l 1 m 30}
M7   {kind nfet w 4.7 l 0.5 m 28}
M8   {kind nfet w 4.7 l 0.5 m 28}
M10  {kind pfet w 4.63 l 0.5 m 4}
M11  {kind pfet w 4.63 l 0.5 m 4}
M12  {kind pfet w 4.63 l 0.5 m 4}
M13  {kind nfet w 2.2 l 0.5 m 2}
