# Deliberate test bug: removes mult from every device line of a copy of the merged netlist.
# The kit's models then divide the mismatch of a device by sqrt(mult) = 1, so a device of m
# fingers carries the mismatch of a single finger. tests/extract.test applies it with sed -f
# and expects the offset sigma comparison to fail.
s/ mult=[0-9][0-9]*//
