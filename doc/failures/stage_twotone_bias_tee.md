# Stage two-tone run with ideal bias tees

The first stage two-tone deck fed each base through the same ideal bias tee as the Y-parameter sweep (1 kH to the feed, 1 F to the tone source). The transient stopped 6 fs in ("timestep too small", on Q3's internal emitter node), since a 1 F capacitor holding 0.86 V leaves a charge that reltol cannot resolve at the step the tones need.

The two-tone deck now uses 1 uH and 1 nF, which are 377 kohm and 2.7 mohm at 60 GHz, and the run completes at every corner. The AC sweep keeps 1 kH and 1 F, where they cause no such trouble.
