[reference]
name = "tt"
kit = "nokit"
