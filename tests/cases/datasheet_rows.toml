# rows for the datasheet table tests, test input
include = "elsewhere.toml"

[[bench]]
name = "ac"

[[spec]]
name = "edge"
figure = "ac.edge_dev_1m_pct"
min = -12
max = 12
unit = "%"

[[spec]]
name = "thd_mismatch"
figure = "thd.thd_1m_dbc"
max = -50
unit = "dBc"
samples = 2

[[spec]]
name = "range_stretch"
figure = "model.dr_db"
min = 70
unit = "dB"
stretch = true
