include = "tests/cases/datasheet/limits.toml"
name = "case"
