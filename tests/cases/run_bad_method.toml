[reference]
name = "tt"
method = "euler"
