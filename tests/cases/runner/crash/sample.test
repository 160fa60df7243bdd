# Crashing sample

error "this file dies before its summary"
