# ----------------------------------------------------------------------------
# passives.toml    Passive probe for the loader comparison test
# ----------------------------------------------------------------------------

include = "signoff/ossamux.limits.toml"

[library]
cells     = ["passive_probe"]
layout    = ""
schematic = "tests/cases/passive_probe.spice"

[[bench]]
name = "passives"
deck = "tests/cases/passives.sp"
