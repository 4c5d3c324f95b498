design guard_test

# The guard command reads only the design name; the other sections are empty.
loop {}
network {}
ota ota {}
