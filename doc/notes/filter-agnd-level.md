# Whole filter lost its operating point at slow_cold

With agnd at 0.5·avdd the whole filter had no operating point at slow_cold. Forced through a transient, node 1 sat at 0.79 V and the X ports up to 0.57 V away from agnd, so the loop was not at its working point.

The cause was the conveyor's window. At ss, 0 C and 3.0 V the conveyor works only for agnd between 0.5125 and 0.575 of avdd (doc/notes/moccii-design.md), and 0.5 lies below it.

We moved the agnd divider tap from the tenth to the eleventh of twenty segments (0.55·avdd). slow_cold then converged with every X port within 3 mV of agnd, and the project row x_ports_at_agnd holds it at every corner.
