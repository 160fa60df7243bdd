* a netlist cut off before its subcircuit line
X0 a b vss rppd l=2u w=1u
