# Garbled specification, an unclosed brace
dict set spec name ifvga
dict set spec stage_gains_db {24 12 6 3
