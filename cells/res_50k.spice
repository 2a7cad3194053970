.subckt res_50k a b avss

* Eight straight segments in series, as drawn. A bend that no PCell drew reads long in LVS,
* and each segment's heads add about 380 ohm, so eight segments of 19.1 um came to 52.7 kohm.
* At 18.07 um they give 50.0 kohm at typical.
xs1 a s1 avss sky130_fd_pr__res_high_po w=1 l=18.07
xs2 s1 s2 avss sky130_fd_pr__res_high_po w=1 l=18.07
xs3 s2 s3 avss sky130_fd_pr__res_high_po w=1 l=18.07
xs4 s3 s4 avss sky130_fd_pr__res_high_po w=1 l=18.07
xs5 s4 s5 avss sky130_fd_pr__res_high_po w=1 l=18.07
xs6 s5 s6 avss sky130_fd_pr__res_high_po w=1 l=18.07
xs7 s6 s7 avss sky130_fd_pr__res_high_po w=1 l=18.07
xs8 s7 b avss sky130_fd_pr__res_high_po w=1 l=18.07
.ends res_50k
