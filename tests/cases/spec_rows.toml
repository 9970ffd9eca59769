include = "tests/cases/spec_rows_locked.toml"

[[spec]]
name = "rail"
figure = "start.rail_mv"
max = 5
about = "Asleep: rail level"

[[spec]]
name = "margin"
figure = "loop.margin_deg"
min = 60
about = "Loop phase margin"
