design extract_test

# The extract command reads the design name and its cells; tests/extract.test puts the layout
# under build/extract_test/ota.
ota ota {}
