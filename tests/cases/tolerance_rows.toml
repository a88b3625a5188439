# The environment rows as signoff/iselna.rows.toml gives them, with rows that the tolerance
# must leave out: a stretch row, a mismatch row and a row on another bench.

[[spec]]
name = "env_mu"
figure = "environment.mu_min"
min = 1

[[spec]]
name = "env_s21"
figure = "environment.s21_db"
min = 11

[[spec]]
name = "env_s11"
figure = "environment.s11_max_db"
max = -7

[[spec]]
name = "env_s22"
figure = "environment.s22_max_db"
max = -7

[[spec]]
name = "env_nf"
figure = "environment.nf_db"
min = 0
max = 4.5

[[spec]]
name = "env_s11_stretch"
figure = "environment.s11_max_db"
max = -10
stretch = true

[[spec]]
name = "s22_mismatch"
figure = "sp.s22_max_db"
max = -10
stretch = true
samples = 30

[[spec]]
name = "s22"
figure = "sp.s22_max_db"
max = -10
