# Specification that sets no spec

# The values go into a dict of another name.
dict set specification frequency 70e6
dict set specification load_capacitance 0.60e-12
