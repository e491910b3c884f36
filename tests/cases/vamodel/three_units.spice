* three_units, in the form that signoff extract writes
.subckt three_units A B SUB
X0 A net_1 SUB rppd l=1.435u w=0.545u b=0
X1 net_2 net_1 SUB rppd l=1.435u w=0.545u b=0
X2 SUB SUB SUB rppd l=1.435u w=0.545u b=0
X3 net_2 B SUB rppd l=1.435u w=0.545u b=0
Cw0 A SUB 1e-16
Cw1 B SUB 2e-16
Cw2 SUB net_1 3e-16
Cw3 net_2 SUB 4e-16
Cw4 SUB net_body 5e-16
Cw5 A net_body 1e-17
Cw6 net_1 net_2 2e-17
Rfloat0 net_body 0 1e15
.ends three_units
