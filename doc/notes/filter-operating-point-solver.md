# Operating point of the whole filter at some codes

With ngspice's default Sparse 1.3 solver the whole filter's operating point failed at slow_cold for code 6 (picked at 27 C), although code 16 converged at the same corner. Dynamic gmin, true gmin and source stepping all failed, and with the transient fallback turned off the run stopped, as it should.

More gmin steps, source steps, iteration limits, looser tolerances, rshunt and the other compatibility mode did not help. A larger gmin (1e-10) did, but it puts 100 pS across every junction. The KLU solver converged at every code and corner and gave the same response as Sparse where both converged (38.5409 kHz against 38.5409 kHz at code 16).

We use KLU for every simulation (`options = "klu"` in the sign-off configuration, `option klu` in simulation/spice.py). KLU breaks ngspice's .noise, so a noise bench must select Sparse in its own deck.

## The code-write bench after the mirror change

When the conveyor moved to 4.25 uA and 14/17 n mirrors (note on the dynamic range), the code-write bench's operating point failed with KLU at all three corners: the first Newton run, dynamic and true gmin stepping and source stepping all failed, the last at about 1.3 V of supply. Every other bench, the ac bench at the same code 16 among them, converged. The only difference in the circuit was the code drivers: code_write made each pin's level with a B-source, v(high)·(before + (after − before)·v(write)), where code_pins uses E-sources.

The same deck with its operating point alone (no transient) failed at code 16 and at code 12. More iterations (itl1 = 500), more gmin or source steps did not help; Sparse found it after its dynamic gmin stepping failed, through true gmin stepping.

code_write now uses E-sources linear in their controls: a write level that ramps from 0 to vdd in 10 ns and, for each pin, poly(2) of (high, write) with the before bit and the change of bit as coefficients. At the operating point each driver is then the same as in code_pins. The bench converged at every corner and settled in 32.0 us (typical), 40.2 us (slow_cold) and 24.9 us (fast_hot).

This shows that the whole filter's operating point still depends on the solver's path, not only on the circuit. We have not found which node makes the Jacobian hard; the last iterations before the failure differ in the Z- turn-around mirrors of integrator_3 and the low-pass tap, whose outputs are tied to agnd.

The note "Operating point of the whole filter at code 31" found the hard part. Since the same mirror change, integrator_1's drawn pMOS cascode row had 226 fingers of 0.98 um, and with every filter bench simulating integrator_1 extracted, no code's operating point converged by dynamic gmin stepping. With the row redrawn in 29 fingers, 94 of the 96 runs (32 codes at three corners) converge by dynamic gmin stepping and the rest by true gmin stepping (op_codes bench).
