* board without an arm
.subckt board XI XO VSS
cp XI XO 1.5p
.ends board
