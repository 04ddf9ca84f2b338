include = ["limits.toml", "nowhere.toml"]

[library]
cells = ["case_or2"]
