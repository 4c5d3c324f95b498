design extract_test

# The extract command reads only the design name; tests/extract.test puts the layout under build/extract_test/ota.
