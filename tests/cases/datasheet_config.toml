include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "idle_shift"
about = "one held value read after 1 us and after 100 us of idle"
figure = "array_idle.idle_shift_mv"
max = 1
unit = "mV"
