* operating point with no solution: a node reached only through capacitors
vsupply a 0 1
cupper a island 1p
clower island 0 1p
.control
op
echo "reached = 1"
.endc
.end
