* ESTIMATED WIRE LOADS OF THE TOP LEVEL
* Estimates of the drawn macro's top-level wiring, to avss. They stand in only where the top level
* is simulated from the schematic; an extracted macro carries its own wiring. Each bench connects
* the inner nets through the filter's instance (xdut.sum and so on).
.subckt wire_loads sum node1 node2 node3 iin iout iout_bp iout_br iout_hp analog_ground avss
* Feedback and node wiring runs the length of the three banks.
cwire_iin iin avss 0.1p
cwire_sum sum avss 0.3p
cwire_node1 node1 avss 0.1p
cwire_node2 node2 avss 0.1p
cwire_node3 node3 avss 0.1p
* Each output runs to its pad as iout does.
cwire_iout iout avss 0.2p
cwire_iout_bp iout_bp avss 0.2p
cwire_iout_br iout_br avss 0.2p
cwire_iout_hp iout_hp avss 0.2p
cwire_agnd analog_ground avss 0.5p
.ends wire_loads
