[reference]
name = "tt"

[[candidate]]
name = "loose"
reltol = "1e-3"
