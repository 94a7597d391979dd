[reference]
name = "tt"

[[candidate]]
name = "tt"
method = "trap"
