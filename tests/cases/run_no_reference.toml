[[candidate]]
name = "ss"
corner = "ss"
