* WIRE LOADS OF THE TOP LEVEL
* The drawn macro's top-level wiring, lumped to avss: what the macro's extraction adds to each net
* beyond the leaves' own (make wiring on build/reduced/hammer_pole.spice, layout of 2026-12-25).
* They stand in only where the top level is simulated from the schematic; the extracted macro
* carries its own wiring. Each bench connects the inner nets through the filter's instance
* (xdut.sum and so on).
.subckt wire_loads sum node1 node2 node3 iin iout iout_bp iout_br iout_hp analog_ground avss
* Most of it is to the agnd shields between the channel's tracks.
cwire_iin iin avss 28f
cwire_sum sum avss 156f
cwire_node1 node1 avss 81f
cwire_node2 node2 avss 104f
cwire_node3 node3 avss 108f
* Each output runs along the channel to the ADC's side of the macro.
cwire_iout iout avss 36f
cwire_iout_bp iout_bp avss 106f
cwire_iout_br iout_br avss 148f
cwire_iout_hp iout_hp avss 120f
* The agnd trunk, its risers and the shields
cwire_agnd analog_ground avss 1900f
.ends wire_loads
