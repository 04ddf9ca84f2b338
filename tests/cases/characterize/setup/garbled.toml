include = "limits.toml"

[library]
cells = ["case_or2"
verilog = "cells/{cell}.v"
