# Self-test sessions paced by the clock's analog edges

A self-test session took about 30 CPU-seconds at tt on the faster machine of this kind and about 62 on the slower, so the 120 sessions of CI cost 60 to 155 CPU-minutes, more than lna60's whole share of CI's budget. ngspice counted 16 900 accepted and 2 500 rejected timepoints at tt, of which 6 700 fell in the 5 ns after each rising clock edge and 4 600 after each falling edge, although the sequencer acts on the rising edge alone. The clock was an analog pulse into a 10 fF pin load and an adc_bridge, so each edge brought four source breakpoints and a fast analog edge, and the solver restarted its step after each. A sine clock had removed the breakpoints and saved only 10%.

A second cause lies in ngspice itself. XSPICE lowers trtol from 7 to 1 whenever a deck holds A devices ("Reducing trtol to 1 for xspice 'A' devices" in every log), which is why a larger trtol had changed nothing before.

The clock is now a digital d_osc source straight into the sequencer, which is RTL in this deck and the only load of the clock, and `set xtrtol=7` restores the default tolerance. At tt the session fell to 3 200 timepoints and 8 CPU-seconds, with the margin unchanged to 1 uV. Over 30 samples at each of the four corners every verdict and least margin matched the landed run (21.5, 24.6, 24.5 and 17.7 mV), and the wake check at ss_cold (wake=1, run by hand) gave 7 of 7 and the same 28.09 mV as without the wake. With the digital clock an idle cycle costs 2 timepoints and a change of selection about 25, so the sequencer's wait of 16 cycles and hold of 4 cycles a selection were left as they are.
