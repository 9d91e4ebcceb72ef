include = "tests/cases/offset.toml"

# the bench prints the threshold of one input device in every trial where offset_probe is set; the
# device's name holds only in the committed schematic
[spice]
init = ["set offset_probe"]
