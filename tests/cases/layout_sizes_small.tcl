# Narrow and short devices, odd counts, wide resistors and the smallest capacitors
MB   {kind nfet w 0.42 l 0.15 m 1}
M0   {kind nfet w 0.42 l 0.15 m 3}
M1A  {kind nfet w 0.42 l 0.15 m 3}
M1B  {kind nfet w 0.42 l 0.15 m 3}
MD1  {kind nfet w 0.42 l 0.15 m 6}
M3A  {kind pfet w 0.42 l 0.15 m 1}
M3B  {kind pfet w 0.42 l 0.15 m 1}
R1A  {kind xres w 5.73 l 0.6}
R1B  {kind xres w 5.73 l 0.6}
M5A  {kind pfet w 0.55 l 0.15 m 3}
M5B  {kind pfet w 0.55 l 0.15 m 3}
M6A  {kind nfet w 0.42 l 0.18 m 1}
M6B  {kind nfet w 0.42 l 0.18 m 1}
RZA  {kind xres w 0.69 l 31}
RZB  {kind xres w 0.69 l 31}
CCA  {kind mim w 2 l 2 m 1}
CCB  {kind mim w 2 l 3.5 m 1}
CSA  {kind mim w 10 l 10 m 1}
CSB  {kind mim w 10 l 10 m 1}
RCA  {kind xres w 2.85 l 45}
RCB  {kind xres w 2.85 l 45}
M9   {kind nfet w 0.42 l 0.15 m 1}
M7   {kind nfet w 0.42 l 0.15 m 1}
M8   {kind nfet w 0.42 l 0.15 m 1}
M10  {kind pfet w 0.42 l 0.15 m 1}
M11  {kind pfet w 0.42 l 0.15 m 1}
M12  {kind pfet w 0.42 l 0.15 m 3}
M13  {kind nfet w 0.42 l 0.15 m 1}
