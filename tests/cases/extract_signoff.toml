# The op-amp on signoff's own extraction, one device per finger, for tests/extract.test.
# Its corners repeat those of signoff/ctdsm.limits.toml, whose modulator rows have no bench here.
kind = "analog"
kit = "sky130"
name = "extract_own"

# -D netlist=FILE simulates FILE in place of signoff's own extraction
[vars]
netlist = ""

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[cell]]
name = "ota"
layout = "build/ctdsm/ota/ota.gds"
schematic = "build/ctdsm/ota/ota.spice"
ports = "VDD VSS INP INN OUTP OUTN VCM IBN"
extracted = "$netlist"

[[bench]]
name = "ota_ac"
deck = "build/ctdsm/benches/ota_ac.sp"
cell = "ota"

[[bench]]
name = "ota_op"
deck = "build/ctdsm/benches/ota_op.sp"
cell = "ota"

[[spec]]
name = "ota_gain"
figure = "ota_ac.gain_db"
min = 50
unit = "dB"
cell = "ota"

[[spec]]
name = "ota_ugb"
figure = "ota_ac.ugb_mhz"
min = 96
unit = "MHz"
cell = "ota"

[[spec]]
name = "ota_pm"
figure = "ota_ac.pm_deg"
min = 55
unit = "deg"
cell = "ota"

[[spec]]
name = "ota_offset"
figure = "ota_op.vos_mv"
min = -5
max = 5
samples = 6
stretch = true
unit = "mV"
cell = "ota"
