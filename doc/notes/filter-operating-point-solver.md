# Operating point of the whole filter at some codes

With ngspice's default Sparse 1.3 solver the whole filter's operating point failed at slow_cold for code 6 (picked at 27 C), although code 16 converged at the same corner. Dynamic gmin, true gmin and source stepping all failed, and with the transient fallback turned off the run stopped, as it should.

More gmin steps, source steps, iteration limits, looser tolerances, rshunt and the other compatibility mode did not help. A larger gmin (1e-10) did, but it puts 100 pS across every junction. The KLU solver converged at every code and corner and gave the same response as Sparse where both converged (38.5409 kHz against 38.5409 kHz at code 16).

We use KLU for every simulation (`options = "klu"` in the sign-off configuration, `option klu` in simulation/spice.py). KLU breaks ngspice's .noise, so a noise bench must select Sparse in its own deck.
