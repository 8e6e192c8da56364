# not TOML: the table header is never closed
[[spec
name = "bandwidth"
