# Co-simulator time reversal with a digital clock

With the self-test's clock as a digital source, two of three mismatch samples at ss_cold stopped with "Error: time reversal (5.625e-06->5.622042811e-06) in Icarus Shim VPI!", once at the end of each test. d_cosim runs Icarus only once a timestep has converged, and cuts the step short when the sequencer's outputs change inside it. At the end of a test test_en falls, the retried step was rejected again, and ngspice went back to 3 ns before the clock edge that Icarus had already taken. The analog clock had avoided this, because its breakpoints put a short, accepted step just before every edge.

The deck now places a solver breakpoint exactly on each clock edge where the sequencer's outputs change (test_en on the third rising edge after test_start, the selections 16 to 40 cycles later and test_done at 43). The step that takes such an edge then ends on it and is accepted, so a later rejection cannot go behind it. The breakpoints left the session's time as it was (8.6 against 8.8 CPU-seconds at ss_cold), where a breakpoint on every rising edge had added 65%. No time reversal was seen in the 120 samples of the four corners or in the wake check at ss_cold. If the sequencer's timing changes, the breakpoints must move with it, or the error comes back and voids the run.
