* toy macro for the datasheet tests
.subckt hammer_pole vss vin
+ vdd vout
r1 vin vout 1k
.ends hammer_pole
