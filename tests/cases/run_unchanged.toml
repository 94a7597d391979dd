[reference]
name = "tt"

[[candidate]]
name = "same"
corner = "tt"
