[reference]
name = "tt"
reltol = 1e-4 1e-5
