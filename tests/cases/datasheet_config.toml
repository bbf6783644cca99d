include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["lna_capbank", "lna_stage2"]

[[cell]]
name = "lna_capbank"
layout = "build/gds/{cell}.gds"

[[spec]]
name = "capbank_step"
figure = "capbank.capbank_s21_step_db"
min = 0.5
max = 2.5
unit = "dB"
about = "S21 at 7 GHz with cap code 0 less with cap code 7"
