[reference]
name = "tt"
corner = "tt"

[[candidate]]
name = "tight"
reltol = 1e-5
abstol = 1e-12
