kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"

[[spec]]
name = "s21"
figure = "sparam.s21_min_db"
min = 11
unit = "dB"
about = "S21, lowest from 6 to 8 GHz"

[[spec]]
name = "nf"
figure = "noise.nf_7g_db"
max = 4.5
unit = "dB"
about = "Noise figure at 7 GHz"

[[spec]]
name = "s11"
figure = "sparam.s11_max_db"
max = -8
unit = "dB"
about = "S11, highest from 6.5 to 7.5 GHz"

[[spec]]
name = "mu"
figure = "sparam.mu_min"
min = 1
about = "Stability factor mu, lowest from 1 to 20 GHz"

[[spec]]
name = "istage1"
figure = "trim.istage1_error_pct"
min = -4
max = 4
unit = "%"
about = "First-stage current after trim"
at = { temp = 27, vdd = 1.2 }
samples = 3

[[spec]]
name = "ip1db"
figure = "compression.ip1db_dbm"
min = -22
unit = "dBm"
about = "Input 1 dB compression at 7 GHz"
corners = ["typical"]

[[spec]]
name = "model_s21"
figure = "model.s21_error_db"
min = -1
max = 1
unit = "dB"
about = "Model S21 at 7 GHz less transistor S21 at 7 GHz"

[[spec]]
name = "nf_stretch"
figure = "noise.nf_7g_db"
max = 3
unit = "dB"
about = "Noise figure at 7 GHz, stretch goal"
corners = ["typical"]
stretch = true
