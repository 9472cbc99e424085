# Function bench read the tone under S21

With gear integration and a largest step of 20 ps the function bench read the 60 GHz tone 0.35 dB under S21 at tt. The truncation error held the tone's steps near a twenty-ninth of a period, where gear's numerical damping adds loss to every tank of Q 15 in the chain. Trap integration alone removed most of the error but still read 0.23 dB high at ff_cold, probably because its steps of a twentieth of a period shift the tanks' resonances. Stopping the transient after the wake and resuming it with trap did not work, because a `.tran` card with `stop` and `resume` in the control section gave an empty record.

The deck now runs trap with trtol=1, which keeps the tone's steps near a fortieth of a period, and a largest step of 1 ns through the wake. The bias settles to 1e-4 about 400 ns after the supply starts, so the tone starts at 500 ns and is read over the last 15 periods of the following nanosecond. On the schematic the gain agrees with S21 within 0.04 dB at the four corners, in about 6 s of CPU a corner. On the extracted core, with the output network tuned to it, it reads 0.01 to 0.05 dB from S21 at the four corners, in about 50 s of CPU a corner. Halving trtol on the first extraction moved the gain by only 0.02 dB, so what remains is not the time step. The function bench ties iref, pd and the test inputs differently from the sparams bench, which may account for it, but we did not check that.
