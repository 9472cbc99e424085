# Model bench at ss_hot with the retuned network

With the RF MIMs and the retuned network the model bench stopped at ss_hot. The transistors' two-tone transient failed at its first timepoint ("timestep too small", on Q2), because the deck asked for vntol of 1 nV and abstol of 1 fA. Ten times both still lies about 70 dB under the IM3 products at -45 dBm, and the run converges at every corner, so both two-tone decks (transistors and model) now use 10 nV and 10 fA.

The run then showed a second fault. The two-port fitted at ss_hot to an intermediate tuning of the network had a negative feedback capacitance (cm of -11.5 fF) and no output capacitance, and in the two-tone transient its output grew past 1e8 V while its AC figures stayed right. The bench read an IIP3 of -42.5 dBm from that record and printed it. The report now asks the model's own runs for the same low-level cubic as the transistors' (IM3 growing 2.5 to 3.5 dB a dB), and leaves the model's IIP3 out, with the reason on stderr, where they do not show one. The final network's fit is stable at every corner, and its IIP3 lies within 0.02 dB of the transistors' (`signoff sim signoff/lna60.toml model`, all four corners).

The same fit at tt wrote an output capacitance of -7.2e-32 F, the rounding residue of its clip at zero, and OpenVAF's model refused it as out of range, so the bench stopped. The fit now holds a clipped capacitance at zero.
