* stand-in for the kit's temperature coefficients
.param   tc1rm2= 1.0e-3
.param   tc2rm2= 0.0
.param   tc1rm3= 2.0e-3
.param   tc2rm3= 1.0e-6
.param   tc1rm4= 2.0e-3
.param   tc2rm4= 1.0e-6
.param   tc1rvia= 1.0e-3
.param   tc1rvia2= 3.0e-3
.param   tc1rvia3= 3.0e-3
.param   tc2rvia3= -1.0e-5
.param   tc1rm5= 3.0e-3
.param   tc1rvia4= 2.0e-3
.model sky130_fd_pr__res_generic_m4 r tc1r = {tc1rm4} tc2r = {tc2rm4} rsh = {rm4} tnom = 25.0
