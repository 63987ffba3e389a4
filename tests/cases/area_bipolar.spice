* two pnps in a subcircuit placed twice, and one alone: five placements
.subckt pair a b
xq1 0 0 a pnpMPA
xq2 0 0 b pnpMPA
.ends pair
.subckt top a b c
x1 a b pair
x2 a b pair
xq3 0 0 c pnpMPA
.ends top
.subckt sized a
xq1 0 0 a pnpMPA a=4p
.ends sized
