# split_corners_garbled.toml    corner without its logic supply
[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
