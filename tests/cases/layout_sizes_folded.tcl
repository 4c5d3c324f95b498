# Sizes that fold the cross-quad onto four rows and the second stage onto two, with odd counts elsewhere
MB   {kind nfet w 3 l 1 m 5}
M0A  {kind nfet w 3 l 1 m 15}
M0B  {kind nfet w 3 l 1 m 15}
RD   {kind xres w 5.73 l 8}
M1A  {kind nfet w 4 l 0.35 m 96}
M1B  {kind nfet w 4 l 0.35 m 96}
MD1  {kind nfet w 4 l 0.35 m 8}
M3A  {kind pfet w 3 l 0.35 m 6}
M3B  {kind pfet w 3 l 0.35 m 6}
R1A  {kind xres w 0.69 l 200}
R1B  {kind xres w 0.69 l 200}
CMA  {kind mim w 5 l 5 m 1}
CMB  {kind mim w 5 l 5 m 1}
M5A  {kind pfet w 4 l 0.35 m 48}
M5B  {kind pfet w 4 l 0.35 m 48}
M4A  {kind pfet w 4 l 0.35 m 12}
M4B  {kind pfet w 4 l 0.35 m 12}
M14A {kind nfet w 1 l 0.5 m 2}
M14B {kind nfet w 1 l 0.5 m 2}
M15A {kind nfet w 1 l 0.5 m 4}
M15B {kind nfet w 1 l 0.5 m 4}
M6A  {kind nfet w 2 l 0.5 m 30}
M6B  {kind nfet w 2 l 0.5 m 30}
RZA  {kind xres w 2.85 l 1.0}
RZB  {kind xres w 2.85 l 1.0}
CCA  {kind mim w 25 l 25 m 1}
CCB  {kind mim w 25 l 25 m 1}
CSA  {kind mim w 10 l 10 m 1}
CSB  {kind mim w 10 l 10 m 1}
RCA  {kind xres w 0.35 l 50}
RCB  {kind xres w 0.35 l 50}
M9   {kind nfet w 3 l 1 m 7}
M7   {kind nfet w 4 l 0.5 m 3}
M8   {kind nfet w 4 l 0.5 m 3}
M10  {kind pfet w 2 l 0.5 m 1}
M11  {kind pfet w 2 l 0.5 m 1}
M12  {kind pfet w 2 l 0.5 m 1}
M13  {kind nfet w 4 l 0.5 m 2}
