# Output match detuned by the layout's capacitance at o

Q3's collector carries about 18 fF on the schematic and sees about 500 ohm once matched. One femtofarad more at o changes its susceptance by 0.38 mS, about a fifth of its conductance, so the double-tuned match is tuned to within a few femtofarads. In a scratch copy of the sparams deck with the layout's estimate added (30 fF at in, 15 fF each at x, s and o), the schematic network gave S22 of -3.4 to -4.5 dB at the four corners and only 7.9 dB of S21 at ss_hot. The first extraction of the drawn core adds about 5 fF at o, and there S22 reads -5.3 to -7.5 dB at the four corners with 12.1 dB of S21 at ss_hot.

No fixed network serves both the schematic and the layout. The best single network for the schematic and the full estimate reached only about -7 dB, with 9.8 dB of S21 at ss_hot, and the best for the schematic and the first extraction needed a 650 ohm damping rppd that left 11.1 dB of S21 at ss_hot. Since the sign-off rows are judged on the extraction, we tuned the network to the drawn core once its layout was frozen. We simulated the extracted core's two-port from rfin to o at the four corners and eight crossings, added the network in Python, and searched Lo, the coupling MIM, the second resonator and the damping rppd for the best S22 with at least 12 dB of S21 at ss_hot. The chosen network (Lo 155 pH, 20 fF, 45 pH with 129 fF, and 1.2 kohm) gave, in full ngspice runs of the sparams bench on the extracted core, S22 of -14.8, -11.5, -10.7 and -10.9 dB at tt, ss_cold, ss_hot and ff_cold with 12.7 dB of S21 at ss_hot. On the schematic with its estimated wire loads the same network reads -10.5 dB at ff_cold. Every femtofarad of wiring at o costs margin that a retune cannot win back, so a change to the layout near Q3's collector calls for a new tune.
