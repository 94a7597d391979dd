[reference]
name = "tt"

[[candidate]]
name = "gone"
models = "$PDK_ROOT/asap7/models/ngspice/7nm_XX.pm"
