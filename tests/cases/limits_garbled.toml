# Specification with a broken line
kind = "analog"
[[corner]]
name "tt"
process = "tt"
