include = "tests/cases/datasheet_table/limits.toml"

[[spec]]
name = "window"
about = "Window"
figure = "resolve.window_v"
min = -0.05
max = 0.05
unit = "V"

[[spec]]
name = "slack"
about = "Slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
