* stand-in for the kit's high-resistance corner: only the lines the macro script reads
.param
+ rm1=0.3
+ rm2=0.2
+ rm3=0.05
+ rm4=0.04
+ rcvia=10
+ rcvia2=5
+ rcvia3=4
+ rm5=0.03
+ rcvia4=0.8
