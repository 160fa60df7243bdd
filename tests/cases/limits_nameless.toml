# Specification with a nameless spec table
[[spec]]
figure = "gain.gain_error_db"
max = 1.5
