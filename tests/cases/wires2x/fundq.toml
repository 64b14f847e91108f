include = "signoff/fundq.limits.toml"

[[cell]]
name = "slicer"
schematic = "circuits/slicer.sp"

[[cell]]
name = "pad"
schematic = "circuits/pad.sp"
