# a row defined twice, test input
[[spec]]
name = "edge"
figure = "ac.edge_dev_1m_pct"
max = 12

[[spec]]
name = "edge"
figure = "ac.edge_dev_500k_pct"
max = 12
