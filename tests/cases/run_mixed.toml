# A candidate that changes the model file, the temperature and the options at once.
[reference]
name = "tt"

[[candidate]]
name = "ss-hot-loose"
models = "$PDK_ROOT/asap7/models/ngspice/7nm_SS.pm"
temperature = 100
reltol = 1e-2
