design schematic_test

# The schematic command reads only the design name; the other sections are empty.
loop {}
network {}
ota ota {}
