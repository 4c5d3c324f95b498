design layout_test

# The layout command reads only the design name; the other sections are empty.
loop {}
network {}
ota ota {}
